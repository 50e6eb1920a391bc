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
* Each line carries the converter's own sinks, grouped by device size and
* emitter resistor, as kit devices with m (sinks match nothing here).
* Counted from spice/hubcat.sp and the blocks it instantiates, in sink
* units (0.07 x 0.9 um emitters); a change of any sink there changes the
* count of its group below.
*
*   VBQ   block     devices                  Nx   count   units
*         tree_l1   XQSP1-3, XQSN1-3          10       6      60
*         tree_l2   XQSP01-07, XQSN01-07       2   8 x 7     112
*         preamp    XQTSP/TSN/TRN/TRP1-8       1  32 x 7     224
*         preamp    XQBS, XQVT1-2, XQSH        1   4 x 7      28
*         preamp    XQTT1/5/9, XQSKP1/SKN1     4   5 x 7     140
*         preamp    XQRS                       6   1 x 7      42
*                                                  total     606
*
*   VBS   latch     XQTM1/4, XQFMP1/FMN1,      3   6 x 7     126
*                   XQTS1/4
*         latch     XQFSP1/3, XQFSN1/3         2   4 x 7      56
*         clkbuf    every sink, m counted      1      80      80
*         ecl2cmos  XQT1, XQT2, XQB            1   3 x 9      27
*                                                  total     289
*
* The VBQ unit group holds one device fewer, because XQM below is its
* twenty-eighth and the one measured.
.param vbq_l1=6 vbq_l2=56 vbq_input=224 vbq_unit=28 vbq_quad=35 vbq_six=7
.param vbs_triple=42 vbs_double=28 vbs_unit=107

* load collectors at a typical sink Vce
Vcol lcol 0 1.0

XLQ10  lcol vbq eq10  0 npn13G2 Nx=10 selft=0 m={vbq_l1}
XRQ10  eq10 0   0       rppd w=10u l=1.7u b=0  m={vbq_l1}
XLQ2   lcol vbq eq2   0 npn13G2 Nx=2  selft=0 m={vbq_l2}
XRQ2   eq2  0   0       rppd w=2u  l=1.7u b=0  m={vbq_l2}
XLQIN  lcol vbq eqin  0 npn13G2 Nx=1  selft=0 m={vbq_input}
XRQIN  eqin sqin 0      rppd w=1u  l=3.66u b=0 m={vbq_input}
XRQINS sqin 0   0       rsil w=1u  l=49.9u b=0 m={vbq_input}
XLQ1   lcol vbq eq1   0 npn13G2 Nx=1  selft=0 m={vbq_unit-1}
XRQ1   eq1  0   0       rppd w=1u  l=1.7u b=0  m={vbq_unit-1}
XLQ4   lcol vbq eq4   0 npn13G2 Nx=4  selft=0 m={vbq_quad}
XRQ4   eq4  0   0       rppd w=4u  l=1.7u b=0  m={vbq_quad}
XLQ6   lcol vbq eq6   0 npn13G2 Nx=6  selft=0 m={vbq_six}
XRQ6   eq6  0   0       rppd w=6u  l=1.7u b=0  m={vbq_six}

XLS3   lcol vbs es3   0 npn13G2 Nx=3  selft=0 m={vbs_triple}
XRS3   es3  0   0       rppd w=3u  l=1.7u b=0  m={vbs_triple}
XLS2   lcol vbs es2   0 npn13G2 Nx=2  selft=0 m={vbs_double}
XRS2   es2  0   0       rppd w=2u  l=1.7u b=0  m={vbs_double}
XLS1   lcol vbs es1   0 npn13G2 Nx=1  selft=0 m={vbs_unit}
XRS1   es1  0   0       rppd w=1u  l=1.7u b=0  m={vbs_unit}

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
