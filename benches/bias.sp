HUBCAT bias loop testbench
* ----------------------------------------------------------------------
* bias.sp    bias loop gain, VB levels and mirror ratio
* ----------------------------------------------------------------------

.include ../spice/bias.sp

.param vdd=3.3

* bench reference current, set to 0 for the IREF-absent case
.param iref_current=100u

* ---------------------------------------------------------------- sources
VCC      vcc 0 {vdd}
IREF     vcc iref DC {iref_current}
* source capacitance, 1 aF for the open pin and 1 pF in the second run
Csource  iref 0 1e-18

* ---------------------------------------------------------------- bias block
Xbias iref vbq vbs vcc 0 bias

* Tian probe between VBQ and the reference base. The control section
* opens the block's base resistor, so the probe carries the loop alone.
Vprobe   xbias.base vbq DC 0 AC 1
Iprobe   0 xbias.base   DC 0 AC 0

* ---------------------------------------------------------------- VB loads
* Ten sink units in one device, for the 370 units on VBQ and 360 on VBS.
.subckt sinkgroup c b
XQ c b e 0 npn13G2 Nx=10 selft=0
XR e 0 0   rppd w=10u l=1.7u b=0
.ends sinkgroup

* load collectors at a typical sink Vce
Vcol lcol 0 1.0

XLQ00 lcol vbq sinkgroup
XLQ01 lcol vbq sinkgroup
XLQ02 lcol vbq sinkgroup
XLQ03 lcol vbq sinkgroup
XLQ04 lcol vbq sinkgroup
XLQ05 lcol vbq sinkgroup
XLQ06 lcol vbq sinkgroup
XLQ07 lcol vbq sinkgroup
XLQ08 lcol vbq sinkgroup
XLQ09 lcol vbq sinkgroup
XLQ10 lcol vbq sinkgroup
XLQ11 lcol vbq sinkgroup
XLQ12 lcol vbq sinkgroup
XLQ13 lcol vbq sinkgroup
XLQ14 lcol vbq sinkgroup
XLQ15 lcol vbq sinkgroup
XLQ16 lcol vbq sinkgroup
XLQ17 lcol vbq sinkgroup
XLQ18 lcol vbq sinkgroup
XLQ19 lcol vbq sinkgroup
XLQ20 lcol vbq sinkgroup
XLQ21 lcol vbq sinkgroup
XLQ22 lcol vbq sinkgroup
XLQ23 lcol vbq sinkgroup
XLQ24 lcol vbq sinkgroup
XLQ25 lcol vbq sinkgroup
XLQ26 lcol vbq sinkgroup
XLQ27 lcol vbq sinkgroup
XLQ28 lcol vbq sinkgroup
XLQ29 lcol vbq sinkgroup
XLQ30 lcol vbq sinkgroup
XLQ31 lcol vbq sinkgroup
XLQ32 lcol vbq sinkgroup
XLQ33 lcol vbq sinkgroup
XLQ34 lcol vbq sinkgroup
XLQ35 lcol vbq sinkgroup
XLQ36 lcol vbq sinkgroup

XLS00 lcol vbs sinkgroup
XLS01 lcol vbs sinkgroup
XLS02 lcol vbs sinkgroup
XLS03 lcol vbs sinkgroup
XLS04 lcol vbs sinkgroup
XLS05 lcol vbs sinkgroup
XLS06 lcol vbs sinkgroup
XLS07 lcol vbs sinkgroup
XLS08 lcol vbs sinkgroup
XLS09 lcol vbs sinkgroup
XLS10 lcol vbs sinkgroup
XLS11 lcol vbs sinkgroup
XLS12 lcol vbs sinkgroup
XLS13 lcol vbs sinkgroup
XLS14 lcol vbs sinkgroup
XLS15 lcol vbs sinkgroup
XLS16 lcol vbs sinkgroup
XLS17 lcol vbs sinkgroup
XLS18 lcol vbs sinkgroup
XLS19 lcol vbs sinkgroup
XLS20 lcol vbs sinkgroup
XLS21 lcol vbs sinkgroup
XLS22 lcol vbs sinkgroup
XLS23 lcol vbs sinkgroup
XLS24 lcol vbs sinkgroup
XLS25 lcol vbs sinkgroup
XLS26 lcol vbs sinkgroup
XLS27 lcol vbs sinkgroup
XLS28 lcol vbs sinkgroup
XLS29 lcol vbs sinkgroup
XLS30 lcol vbs sinkgroup
XLS31 lcol vbs sinkgroup
XLS32 lcol vbs sinkgroup
XLS33 lcol vbs sinkgroup
XLS34 lcol vbs sinkgroup
XLS35 lcol vbs sinkgroup

* measured VBQ sink unit
XQM lcol vbq em 0 npn13G2 Nx=1 selft=0
XRM em 0 0 rppd w=1u l=1.7u b=0

.save v(vbq) v(vbs) v(em) v(xbias.emitter) v(xbias.base) i(vprobe)

.control
op
set vbq_v = $&v(vbq)
set vbs_v = $&v(vbs)
let ratio = v(em) / v(xbias.emitter)
set iref_ratio = $&ratio

alter n.xbias.xrbase.nr1 l=1

set pm_worst = 1000
set pm_missing = 0
foreach csrc 1e-18 1e-12
  alter csource c = $csrc
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1e4 1e11
  let tv = -v(vbq) / v(xbias.base)
  set voltplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1e4 1e11
  let ti = i(vprobe) / (1 - i(vprobe))
  let tv = {$voltplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 + cph(t) * 180 / pi
  let fcross = -1
  meas ac fcross when tmag = 1 fall = 1
  if fcross > 0
    let pm = -1
    meas ac pm find tph at = fcross
    echo "crossing at $&fcross Hz, $&pm deg, source $csrc F"
    if pm < 0
      set pm_missing = 1
    end
    if pm < $pm_worst
      set pm_worst = $&pm
    end
  else
    set pm_missing = 1
  end
end

echo "vbq_v = $vbq_v"
echo "vbs_v = $vbs_v"
echo "iref_ratio = $iref_ratio"
if $pm_missing = 0
  echo "pm_deg = $pm_worst"
end
.endc
.end
