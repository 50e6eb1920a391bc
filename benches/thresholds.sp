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

* differential source, 50 ohm a side. vhalf, half the source difference,
* follows vctl up from zero to 0.2 V, back through zero and on to -0.2 V,
* so that both halves of the sweep start from the balanced input and one
* operating point serves them.
vcm  cm 0 {cmsrc}
vctl ctl 0 dc 0
bhalf sp cm v = v(ctl) <= 0.2 ? v(ctl) : 0.4 - v(ctl)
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

* No start values. Every npn13G2 of a fully switched pair sits some 0.35 V
* under its partner's Vbe, and at ff and 85 C the kit's model reaches no
* direct operating point under about 0.47 V of Vbe even for one device
* between ideal sources, so the operating point steps gmin at slow and fast
* whatever the start. Nodesets taken from a solved operating point made
* that stepping four times slower at fast (35 s without, 150 s with). The
* stepping can leave a slave balanced; a slave holds with its data pair
* off, so its state does not load the masters whose outputs are measured.

.control
save v(inp) v(inn) v(sp) v(cm)
+ v(xdut.xs0.xlat_mp) v(xdut.xs0.xlat_mn) v(xdut.xs1.xlat_mp) v(xdut.xs1.xlat_mn)
+ v(xdut.xs2.xlat_mp) v(xdut.xs2.xlat_mn) v(xdut.xs3.xlat_mp) v(xdut.xs3.xlat_mn)
+ v(xdut.xs4.xlat_mp) v(xdut.xs4.xlat_mn) v(xdut.xs5.xlat_mp) v(xdut.xs5.xlat_mn)
+ v(xdut.xs6.xlat_mp) v(xdut.xs6.xlat_mn)
set wr_singlescale

dc vctl 0 0.6 10m
let vh = v(sp) - v(cm)
let vid = v(inp) - v(inn)
let m0 = v(xdut.xs0.xlat_mp) - v(xdut.xs0.xlat_mn)
let m1 = v(xdut.xs1.xlat_mp) - v(xdut.xs1.xlat_mn)
let m2 = v(xdut.xs2.xlat_mp) - v(xdut.xs2.xlat_mn)
let m3 = v(xdut.xs3.xlat_mp) - v(xdut.xs3.xlat_mn)
let m4 = v(xdut.xs4.xlat_mp) - v(xdut.xs4.xlat_mn)
let m5 = v(xdut.xs5.xlat_mp) - v(xdut.xs5.xlat_mn)
let m6 = v(xdut.xs6.xlat_mp) - v(xdut.xs6.xlat_mn)
wrdata thresholds_sweep.txt vh vid m0 m1 m2 m3 m4 m5 m6

rusage time
.endc

.end
