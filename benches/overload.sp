HUBCAT slice overload bench
* ----------------------------------------------------------------------
* overload.sp    summing-node swing and crossing delay at full scale
* ----------------------------------------------------------------------

.include ../spice/hubcat.sp

.param vdd=3.3 vdd_logic=1.2
.option klu

* ---------------------------------------------------------------- input
* The convert bench's sine: 968.75 MHz, -1 dBFS of 400 mV at the pins.
.param fin=968.75e6
.param apin={0.2*pwr(10,-1/20)*vdd/3.3}
.param cmsrc={vdd-0.2}

vcc  vcc  0 {vdd}
vdd  vdd  0 {vdd_logic}
iref vcc  iref 100u

vsp  sp 0 sin({cmsrc} {apin} {fin})
vsn  sn 0 sin({cmsrc} {-apin} {fin})
rsp  sp inp 50
rsn  sn inn 50

* ---------------------------------------------------------------- clock held high
* Every master tracks, so its output follows the preamp continuously.
vcp  cp 0 {cmsrc+0.2}
vcn  cn 0 {cmsrc-0.2}
rcp  cp clkp 50
rcn  cn clkn 50

xdut inp inn clkp clkn iref
+ b0p b0n b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n
+ lckp lckn vbs vcc 0 hubcat_front

* ---------------------------------------------------------------- loads
xe0 b0p b0n t0 vbs vcc vdd 0 ecl2cmos
xe1 b1p b1n t1 vbs vcc vdd 0 ecl2cmos
xe2 b2p b2n t2 vbs vcc vdd 0 ecl2cmos
xe3 b3p b3n t3 vbs vcc vdd 0 ecl2cmos
xe4 b4p b4n t4 vbs vcc vdd 0 ecl2cmos
xe5 b5p b5n t5 vbs vcc vdd 0 ecl2cmos
xe6 b6p b6n t6 vbs vcc vdd 0 ecl2cmos
xel lckp lckn tl vbs vcc vdd 0 ecl2cmos

* Weak pulls hold the slaves and the divider on one side, as in the
* thresholds bench, so that none of them starts balanced.
rpull0 vcc b0p 100k
rpull1 vcc b1p 100k
rpull2 vcc b2p 100k
rpull3 vcc b3p 100k
rpull4 vcc b4p 100k
rpull5 vcc b5p 100k
rpull6 vcc b6p 100k
rpulll vcc lckp 100k

.control
save xdut.xs0.xpre_suma xdut.xs0.xpre_sumb xdut.xs0.l2p xdut.xs0.l2n xdut.xs0.xlat_mp
+ xdut.xs0.xlat_mn xdut.xs1.xpre_suma xdut.xs1.xpre_sumb xdut.xs1.l2p xdut.xs1.l2n xdut.xs1.xlat_mp
+ xdut.xs1.xlat_mn xdut.xs2.xpre_suma xdut.xs2.xpre_sumb xdut.xs2.l2p xdut.xs2.l2n xdut.xs2.xlat_mp
+ xdut.xs2.xlat_mn xdut.xs3.xpre_suma xdut.xs3.xpre_sumb xdut.xs3.l2p xdut.xs3.l2n xdut.xs3.xlat_mp
+ xdut.xs3.xlat_mn xdut.xs4.xpre_suma xdut.xs4.xpre_sumb xdut.xs4.l2p xdut.xs4.l2n xdut.xs4.xlat_mp
+ xdut.xs4.xlat_mn xdut.xs5.xpre_suma xdut.xs5.xpre_sumb xdut.xs5.l2p xdut.xs5.l2n xdut.xs5.xlat_mp
+ xdut.xs5.xlat_mn xdut.xs6.xpre_suma xdut.xs6.xpre_sumb xdut.xs6.l2p xdut.xs6.l2n xdut.xs6.xlat_mp
+ xdut.xs6.xlat_mn xdut.t0 xdut.tm1 xdut.tm2 xdut.tm3 xdut.tp1 xdut.tp2 xdut.tp3
tran 1p 4.6n 1n 2p
linearize
set wr_singlescale
wrdata overload.txt v(xdut.xs0.xpre_suma) v(xdut.xs0.xpre_sumb)
+ v(xdut.xs0.l2p)-v(xdut.xs0.l2n)-v(xdut.tm3)+v(xdut.tp3) v(xdut.xs0.xlat_mp)-v(xdut.xs0.xlat_mn)
+ v(xdut.xs1.xpre_suma) v(xdut.xs1.xpre_sumb)
+ v(xdut.xs1.l2p)-v(xdut.xs1.l2n)-v(xdut.tm2)+v(xdut.tp2) v(xdut.xs1.xlat_mp)-v(xdut.xs1.xlat_mn)
+ v(xdut.xs2.xpre_suma) v(xdut.xs2.xpre_sumb)
+ v(xdut.xs2.l2p)-v(xdut.xs2.l2n)-v(xdut.tm1)+v(xdut.tp1) v(xdut.xs2.xlat_mp)-v(xdut.xs2.xlat_mn)
+ v(xdut.xs3.xpre_suma) v(xdut.xs3.xpre_sumb) v(xdut.xs3.l2p)-v(xdut.xs3.l2n)
+ v(xdut.xs3.xlat_mp)-v(xdut.xs3.xlat_mn) v(xdut.xs4.xpre_suma) v(xdut.xs4.xpre_sumb)
+ v(xdut.xs4.l2p)-v(xdut.xs4.l2n)-v(xdut.tp1)+v(xdut.tm1) v(xdut.xs4.xlat_mp)-v(xdut.xs4.xlat_mn)
+ v(xdut.xs5.xpre_suma) v(xdut.xs5.xpre_sumb)
+ v(xdut.xs5.l2p)-v(xdut.xs5.l2n)-v(xdut.tp2)+v(xdut.tm2) v(xdut.xs5.xlat_mp)-v(xdut.xs5.xlat_mn)
+ v(xdut.xs6.xpre_suma) v(xdut.xs6.xpre_sumb)
+ v(xdut.xs6.l2p)-v(xdut.xs6.l2n)-v(xdut.tp3)+v(xdut.tm3) v(xdut.xs6.xlat_mp)-v(xdut.xs6.xlat_mn)
rusage time
.endc

.end
