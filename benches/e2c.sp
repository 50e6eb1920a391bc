e2c: clock buffer, divider and ECL to CMOS converters
* ----------------------------------------------------------------------
* e2c.sp    clock path from pins to CMOS lane clocks
* ----------------------------------------------------------------------

.param vdd=3.3
.param vdd_logic=1.2

.include ../spice/term.sp
.include ../spice/bias.sp
.include ../spice/latch.sp
.include ../spice/clkbuf.sp
.include ../spice/ecl2cmos.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------ supplies
VCC     VCC     0  {vdd}
VDD     VDD     0  {vdd_logic}
VCCCLK  VCC     VCCB  0
VCCE2C  VCC     VCCE  0
VDDE2C  VDD     VDDE  0
IREF    VCC     IREF  100u

XBIAS IREF VBQ VBS VCC 0 bias

* ------------------------------------------------------------ clock source
* 2 GHz, twice clkpp open circuit, so clkpp differential p-p at the pins.
* The control block reruns the deck at 0.3 V and 0.6 V.
.param clkpp=0.4
VSP SP 0 PULSE({vdd} {vdd-clkpp} 0 20p 20p 230p 500p)
VSN SN 0 PULSE({vdd-clkpp} {vdd} 0 20p 20p 230p 500p)
RSP SP CLKP 50
RSN SN CLKN 50
XTERM CLKP CLKN VCC 0 term

XCLK CLKP CLKN CKP0 CKN0 LCKP LCKN VBS VCCB 0 clkbuf

* ------------------------------------------------------------ spine and latches
* 150 fF and 28 ohm of spine wire per side, spread over the seven taps
XWP1 CKP0 CKP1 Rparasitic r=4
XWP2 CKP1 CKP2 Rparasitic r=4
XWP3 CKP2 CKP3 Rparasitic r=4
XWP4 CKP3 CKP4 Rparasitic r=4
XWP5 CKP4 CKP5 Rparasitic r=4
XWP6 CKP5 CKP6 Rparasitic r=4
XWP7 CKP6 CKP7 Rparasitic r=4
XWN1 CKN0 CKN1 Rparasitic r=4
XWN2 CKN1 CKN2 Rparasitic r=4
XWN3 CKN2 CKN3 Rparasitic r=4
XWN4 CKN3 CKN4 Rparasitic r=4
XWN5 CKN4 CKN5 Rparasitic r=4
XWN6 CKN5 CKN6 Rparasitic r=4
XWN7 CKN6 CKN7 Rparasitic r=4
XCP1 CKP1 0 cparasitic c=21.4f
XCP2 CKP2 0 cparasitic c=21.4f
XCP3 CKP3 0 cparasitic c=21.4f
XCP4 CKP4 0 cparasitic c=21.4f
XCP5 CKP5 0 cparasitic c=21.4f
XCP6 CKP6 0 cparasitic c=21.4f
XCP7 CKP7 0 cparasitic c=21.4f
XCN1 CKN1 0 cparasitic c=21.4f
XCN2 CKN2 0 cparasitic c=21.4f
XCN3 CKN3 0 cparasitic c=21.4f
XCN4 CKN4 0 cparasitic c=21.4f
XCN5 CKN5 0 cparasitic c=21.4f
XCN6 CKN6 0 cparasitic c=21.4f
XCN7 CKN7 0 cparasitic c=21.4f

* data inputs held at a DC decision
VDP DP 0 {vdd-1.0}
VDN DN 0 {vdd-1.2}
XL1 DP DN CKP1 CKN1 Q1P Q1N VBS VCC 0 latch
XL2 DP DN CKP2 CKN2 Q2P Q2N VBS VCC 0 latch
XL3 DP DN CKP3 CKN3 Q3P Q3N VBS VCC 0 latch
XL4 DP DN CKP4 CKN4 Q4P Q4N VBS VCC 0 latch
XL5 DP DN CKP5 CKN5 Q5P Q5N VBS VCC 0 latch
XL6 DP DN CKP6 CKN6 Q6P Q6N VBS VCC 0 latch
XL7 DP DN CKP7 CKN7 Q7P Q7N VBS VCC 0 latch

* ------------------------------------------------------------ lane clocks
XWLP LCKP 0 cparasitic c=50f
XWLN LCKN 0 cparasitic c=50f
XEVEN LCKP LCKN CLKE VBS VCCE VDDE 0 ecl2cmos
XODD  LCKN LCKP CLKO VBS VCCE VDDE 0 ecl2cmos

* Each lane clock drives 20 fF of wire and the clock input of a flip-flop.
* sg13g2_dfrbp_1 presents exactly one sg13g2_inv_1 at CLK, so that inverter
* is placed instead, because the whole flip-flop upsets the operating point.
XWE CLKE 0 cparasitic c=20f
XWO CLKO 0 cparasitic c=20f
XFE CLKEN CLKE VDD 0 sg13g2_inv_1
XFO CLKON CLKO VDD 0 sg13g2_inv_1

* Nodeset the divider out of its balanced point, at the levels of the
* running divider. An .ic here stops the first transient step.
.nodeset v(xclk.bp)={vdd-0.07} v(xclk.bn)={vdd-0.39} v(xclk.ap)={vdd-0.07} v(xclk.an)={vdd-0.39}


* Converters decided as the lane clocks, so that Newton iteration reaches
* the divider's state rather than its balanced point
.nodeset v(clke)={vdd_logic} v(clko)=0

.save v(ckp7) v(ckn7) v(lckp) v(lckn) v(clke) v(clko) v(vdd)
.save i(vccclk) i(vcce2c) i(vdde2c)
.save v(xeven.fp) v(xeven.fn) v(xeven.pd)
.save v(xodd.fp) v(xodd.fn) v(xodd.pd)
.save v(clkp) v(clkn) v(vccb) v(vcce)
.save v(xclk.fp) v(xclk.fn) v(xclk.cbp) v(xclk.cbn) v(xclk.colp) v(xclk.coln)
.save v(xclk.ap) v(xclk.an) v(xclk.bp) v(xclk.bn)
.save v(xclk.eat) v(xclk.eah) v(xclk.ebt) v(xclk.ebh)
.save v(vbs)
.save v(xeven.cp) v(xeven.cn) v(xeven.tail) v(xeven.ts) v(xeven.g2) v(xeven.et1) v(xeven.et2) v(xeven.eb)
.save v(xodd.cp) v(xodd.cn) v(xodd.tail) v(xodd.ts) v(xodd.g2) v(xodd.et1) v(xodd.et2) v(xodd.eb)

.control
let fail = 0
let none = -1e9

* ------------------------------------------------------------ clock swings
* The last run is the nominal 0.4 V, whose plot the measures below read.
let clk_fwd = none
let e2c_fwd = none
let e2c_vce = none
let e2c_sink = 1e9
let lane_min = 1
let lane_max = 0
foreach pp 0.3 0.6 0.4
  alterparam clkpp=$pp
  reset
  tran 1p 6n 0 2p

  * forward Vbc of every switching npn, clock buffer then converters
  let fwd_qip = v(clkp) - v(vccb)
  let fwd_qin = v(clkn) - v(vccb)
  let fwd_qdp = v(xclk.fp) - v(xclk.cbn)
  let fwd_qdn = v(xclk.fn) - v(xclk.cbp)
  let fwd_qsp = v(xclk.cbp) - v(xclk.colp)
  let fwd_qsn = v(xclk.cbn) - v(xclk.coln)
  let fwd_qa1 = v(xclk.bn) - v(xclk.an)
  let fwd_qa2 = v(xclk.bp) - v(xclk.ap)
  let fwd_qa3 = v(xclk.ap) - v(xclk.an)
  let fwd_qa4 = v(xclk.an) - v(xclk.ap)
  let fwd_qa5 = v(xclk.cbn) - v(xclk.eat)
  let fwd_qa6 = v(xclk.cbp) - v(xclk.eah)
  let fwd_qb1 = v(xclk.ap) - v(xclk.bn)
  let fwd_qb2 = v(xclk.an) - v(xclk.bp)
  let fwd_qb3 = v(xclk.bp) - v(xclk.bn)
  let fwd_qb4 = v(xclk.bn) - v(xclk.bp)
  let fwd_qb5 = v(xclk.cbp) - v(xclk.ebt)
  let fwd_qb6 = v(xclk.cbn) - v(xclk.ebh)
  let fwd_qlp = v(xclk.bp) - v(vccb)
  let fwd_qln = v(xclk.bn) - v(vccb)
  foreach name fwd_qip fwd_qin fwd_qdp fwd_qdn fwd_qsp fwd_qsn fwd_qa1 fwd_qa2 fwd_qa3 fwd_qa4 fwd_qa5 fwd_qa6 fwd_qb1 fwd_qb2 fwd_qb3 fwd_qb4 fwd_qb5 fwd_qb6 fwd_qlp fwd_qln
    let peak = vecmax($name)
    if peak > clk_fwd
      let clk_fwd = peak
    end
  end

  let fwd_even_qp = v(lckp) - v(xeven.cp)
  let fwd_even_qn = v(lckn) - v(xeven.cn)
  let fwd_odd_qp = v(lckn) - v(xodd.cp)
  let fwd_odd_qn = v(lckp) - v(xodd.cn)
  foreach name fwd_even_qp fwd_even_qn fwd_odd_qp fwd_odd_qn
    let peak = vecmax($name)
    if peak > e2c_fwd
      let e2c_fwd = peak
    end
  end

  * converter npn Vce, largest of all and least of the sinks
  let vce_even_qp = v(xeven.cp) - v(xeven.tail)
  let vce_even_qn = v(xeven.cn) - v(xeven.tail)
  let vce_even_qt1 = v(xeven.ts) - v(xeven.et1)
  let vce_even_qt2 = v(xeven.ts) - v(xeven.et2)
  let vce_even_qb = v(xeven.g2) - v(xeven.eb)
  let vce_odd_qp = v(xodd.cp) - v(xodd.tail)
  let vce_odd_qn = v(xodd.cn) - v(xodd.tail)
  let vce_odd_qt1 = v(xodd.ts) - v(xodd.et1)
  let vce_odd_qt2 = v(xodd.ts) - v(xodd.et2)
  let vce_odd_qb = v(xodd.g2) - v(xodd.eb)
  foreach name vce_even_qp vce_even_qn vce_even_qt1 vce_even_qt2 vce_even_qb vce_odd_qp vce_odd_qn vce_odd_qt1 vce_odd_qt2 vce_odd_qb
    let peak = vecmax($name)
    if peak > e2c_vce
      let e2c_vce = peak
    end
  end
  foreach name vce_even_qt1 vce_even_qt2 vce_even_qb vce_odd_qt1 vce_odd_qt2 vce_odd_qb
    let least = vecmin($name)
    if least < e2c_sink
      let e2c_sink = least
    end
  end

  * the lane clock must toggle on every second clock edge
  let lane = v(lckp) - v(lckn)
  let t_lane1 = none
  let t_lane2 = none
  let t_lane3 = none
  meas tran t_lane1 when lane=0 rise=1 from=2.9n
  meas tran t_lane2 when lane=0 rise=2 from=2.9n
  meas tran t_lane3 when lane=0 rise=3 from=2.9n
  if t_lane3 = none
    echo lane clock at $pp V p-p does not toggle
    let fail = fail + 1
  else
    foreach period t_lane2-t_lane1 t_lane3-t_lane2
      let span = $period
      if span < lane_min
        let lane_min = span
      end
      if span > lane_max
        let lane_max = span
      end
    end
  end
end

* ------------------------------------------------------------ measures
* Every measure starts from a sentinel, so a failed one is caught below.
let vddl = none
let vhigh = none
let vlow = none
let t_in_rise = none
let t_in_fall = none
let t_even_rise = none
let t_even_fall = none
let t_odd_rise = none
let t_odd_fall = none
let t_even_rise2 = none
let s_max = none
let s_min = none
let i_clk = none
let i_vcc = none
let i_vdd = none

let ldiff = v(lckp) - v(lckn)
let sdiff = v(ckp7) - v(ckn7)

meas tran vddl find v(vdd) at=1n
let half = vddl / 2
meas tran vhigh max v(clke) from=3n to=6n
meas tran vlow min v(clke) from=3n to=6n
meas tran t_in_rise when ldiff=0 rise=1 from=3n
meas tran t_in_fall when ldiff=0 fall=1 from=3n
meas tran t_even_rise when v(clke)=$&half rise=1 td=$&t_in_rise
meas tran t_even_fall when v(clke)=$&half fall=1 td=$&t_in_fall
meas tran t_odd_rise when v(clko)=$&half rise=1 td=$&t_in_fall
meas tran t_odd_fall when v(clko)=$&half fall=1 td=$&t_in_rise
meas tran t_even_rise2 when v(clke)=$&half rise=2 td=$&t_in_rise
meas tran s_max max sdiff from=3n to=6n
meas tran s_min min sdiff from=3n to=6n
meas tran i_clk avg i(vccclk) from=3n to=6n
meas tran i_vcc avg i(vcce2c) from=3n to=6n
meas tran i_vdd avg i(vdde2c) from=3n to=6n

* spine edge, 20 to 80 % of the differential swing at the last latch
let s_lo = s_min + 0.2 * (s_max - s_min)
let s_hi = s_min + 0.8 * (s_max - s_min)
let t_s20 = none
let t_s80 = none
meas tran t_s20 when sdiff=$&s_lo rise=1 from=3n
meas tran t_s80 when sdiff=$&s_hi rise=1 td=$&t_s20

* largest voltage on any lv MOS terminal inside the converters
let lv_vmax = none
foreach node xeven.fp xeven.fn xeven.pd clke xodd.fp xodd.fn xodd.pd clko vdd
  let peak = none
  meas tran peak max v($node) from=0 to=6n
  if peak = none
    let fail = fail + 1
  end
  if peak > lv_vmax
    let lv_vmax = peak
  end
end

foreach name vddl vhigh vlow t_in_rise t_in_fall t_even_rise t_even_fall t_odd_rise t_odd_fall t_even_rise2 s_max s_min i_clk i_vcc i_vdd t_s20 t_s80
  if $name = none
    echo measure $name failed
    let fail = fail + 1
  end
end

* ------------------------------------------------------------ figures
if fail = 0
  let voh_frac = vhigh / vddl
  let vol_frac = vlow / vddl
  let delays = vector(4)
  let delays[0] = t_even_rise - t_in_rise
  let delays[1] = t_even_fall - t_in_fall
  let delays[2] = t_odd_rise - t_in_fall
  let delays[3] = t_odd_fall - t_in_rise
  let delay_ps = 1e12 * maximum(delays)
  let lane_duty = (t_even_fall - t_even_rise) / (t_even_rise2 - t_even_rise)
  if lane_duty < 0
    let lane_duty = 1 + lane_duty
  end
  let spine_pp_v = s_max - s_min
  let spine_edge_ps = 1e12 * (t_s80 - t_s20)
  let clkbuf_ma = 1e3 * i_clk
  let e2c_vcc_ma = 500 * i_vcc
  let e2c_vdd_ma = 500 * i_vdd
  echo voh_frac = $&voh_frac
  echo vol_frac = $&vol_frac
  echo delay_ps = $&delay_ps
  echo lv_vmax_v = $&lv_vmax
  echo lane_duty = $&lane_duty
  echo spine_pp_v = $&spine_pp_v
  echo spine_edge_ps = $&spine_edge_ps
  echo clkbuf_ma = $&clkbuf_ma
  echo e2c_vcc_ma = $&e2c_vcc_ma
  echo e2c_vdd_ma = $&e2c_vdd_ma
  let lane_min_ps = 1e12 * lane_min
  let lane_max_ps = 1e12 * lane_max
  echo lane_period_min_ps = $&lane_min_ps
  echo lane_period_max_ps = $&lane_max_ps
  echo clk_fwd_vbc_v = $&clk_fwd
  echo e2c_fwd_vbc_v = $&e2c_fwd
  echo e2c_vce_max_v = $&e2c_vce
  echo e2c_sink_vce_min_v = $&e2c_sink
else
  echo e2c: $&fail measures failed, no figures printed
end
.endc
.end
