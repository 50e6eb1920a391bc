HUBCAT thresholds bench
* ----------------------------------------------------------------------
* thresholds.sp    DC sweep of the input with the masters in track
* ----------------------------------------------------------------------

.include ../spice/hubcat.sp

.param vdd=3.3 vdd_logic=1.2

* KLU, which took 30 to 110 s a mismatch sample against 50 s to more than
* 4 minutes with the sparse solver (the operating point and the sweep both
* fall back to gmin stepping, see the design failures)
.option klu

.param cmsrc={vdd-0.2}

vcc  vcc  0 {vdd}
iref vcc  iref 100u

* differential source, 50 ohm a side; vhalf is half the source difference
vcm  cm 0 {cmsrc}
vhalf sp cm dc 0
esn  sn cm sp cm -1
rsp  sp inp 50
rsn  sn inn 50

* clock held high, so every master tracks
vcp  cp 0 {cmsrc+0.2}
vcn  cn 0 {cmsrc-0.2}
rcp  cp clkp 50
rcn  cn clkn 50

xdut inp inn clkp clkn iref
+ b0p b0n b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n
+ lckp lckn vbs vcc 0 hubcat_front

* the next stage of every ECL output
xe0 b0p b0n t0 vbs vcc vdd 0 ecl2cmos
xe1 b1p b1n t1 vbs vcc vdd 0 ecl2cmos
xe2 b2p b2n t2 vbs vcc vdd 0 ecl2cmos
xe3 b3p b3n t3 vbs vcc vdd 0 ecl2cmos
xe4 b4p b4n t4 vbs vcc vdd 0 ecl2cmos
xe5 b5p b5n t5 vbs vcc vdd 0 ecl2cmos
xe6 b6p b6n t6 vbs vcc vdd 0 ecl2cmos
xel lckp lckn tl vbs vcc vdd 0 ecl2cmos
vdd vdd 0 {vdd_logic}

* Weak pulls lean every slave and the divider towards one side, but a DC
* analysis takes no .ic and can still settle on a balanced slave. The
* nodesets start them decided, at the levels of a held operating point.
* They are start values only: every run still steps gmin, and about one
* run in ten still falls through every stepping method, which start values
* move from one run to another without curing.
rpull0 vcc b0p 100k
rpull1 vcc b1p 100k
rpull2 vcc b2p 100k
rpull3 vcc b3p 100k
rpull4 vcc b4p 100k
rpull5 vcc b5p 100k
rpull6 vcc b6p 100k
rpulll vcc lckp 100k

.include thresholds_nodesets.sp

* Each half of the sweep starts from the balanced input and moves outward,
* because the first point of a DC sweep is solved as an operating point,
* and from full-scale overload it fell through every stepping method.
.control
save v(inp) v(inn)
+ v(xdut.xs0.xlat_mp) v(xdut.xs0.xlat_mn) v(xdut.xs1.xlat_mp) v(xdut.xs1.xlat_mn)
+ v(xdut.xs2.xlat_mp) v(xdut.xs2.xlat_mn) v(xdut.xs3.xlat_mp) v(xdut.xs3.xlat_mn)
+ v(xdut.xs4.xlat_mp) v(xdut.xs4.xlat_mn) v(xdut.xs5.xlat_mp) v(xdut.xs5.xlat_mn)
+ v(xdut.xs6.xlat_mp) v(xdut.xs6.xlat_mn)
set wr_singlescale

dc vhalf 0 0.2 2m
let vid = v(inp) - v(inn)
let m0 = v(xdut.xs0.xlat_mp) - v(xdut.xs0.xlat_mn)
let m1 = v(xdut.xs1.xlat_mp) - v(xdut.xs1.xlat_mn)
let m2 = v(xdut.xs2.xlat_mp) - v(xdut.xs2.xlat_mn)
let m3 = v(xdut.xs3.xlat_mp) - v(xdut.xs3.xlat_mn)
let m4 = v(xdut.xs4.xlat_mp) - v(xdut.xs4.xlat_mn)
let m5 = v(xdut.xs5.xlat_mp) - v(xdut.xs5.xlat_mn)
let m6 = v(xdut.xs6.xlat_mp) - v(xdut.xs6.xlat_mn)
wrdata thresholds_up.txt vid m0 m1 m2 m3 m4 m5 m6

dc vhalf 0 -0.2 -2m
let vid = v(inp) - v(inn)
let m0 = v(xdut.xs0.xlat_mp) - v(xdut.xs0.xlat_mn)
let m1 = v(xdut.xs1.xlat_mp) - v(xdut.xs1.xlat_mn)
let m2 = v(xdut.xs2.xlat_mp) - v(xdut.xs2.xlat_mn)
let m3 = v(xdut.xs3.xlat_mp) - v(xdut.xs3.xlat_mn)
let m4 = v(xdut.xs4.xlat_mp) - v(xdut.xs4.xlat_mn)
let m5 = v(xdut.xs5.xlat_mp) - v(xdut.xs5.xlat_mn)
let m6 = v(xdut.xs6.xlat_mp) - v(xdut.xs6.xlat_mn)
wrdata thresholds_down.txt vid m0 m1 m2 m3 m4 m5 m6

rusage time
.endc

.end
