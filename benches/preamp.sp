HUBCAT preamp loop gain and gain
* ----------------------------------------------------------------------
* preamp.sp    Cherry Hooper loop gain, DC gain and bandwidth
* ----------------------------------------------------------------------

.param vdd=3.3
.param vdd_logic=1.2

.include ../spice/term.sp
.include ../spice/tree_l2.sp
.include ../spice/preamp.sp
.include ../spice/latch.sp
.include ../spice/ladder.sp
.include ../spice/bias.sp
.include ../spice/clkbuf.sp

* ---------------------------------------------------------------- supplies and bias
vcc   vcc  0  {vdd}
iref  vcc  iref  100u
xbias iref vbq vbs vcc 0 bias
xlad  tm3 tm2 tm1 t0 tp1 tp2 tp3 vcc 0 ladder

* ---------------------------------------------------------------- clock held in track
* CKP stays above CKN, so every master latch tracks and loads its preamp
* as it does during the sampling window.
vclkp clkps 0 {vdd}
vclkn clknps 0 {vdd-0.4}
rclkp clkps clkp 50
rclkn clknps clkn 50
xtclk clkp clkn vcc 0 term
xclk  clkp clkn ckp ckn lckp lckn vbs vcc 0 clkbuf

* ---------------------------------------------------------------- three copies
* Copy 0 carries the input for gain and bandwidth, copy 1 the voltage
* injection and copy 2 the current injection of the loop probe.
vin0p  srcp0 0 dc {vdd-0.88} ac 0.5
vin0n  srcn0 0 dc {vdd-0.88} ac 0.5 180
rin0p  srcp0 inp0 50
rin0n  srcn0 inn0 50
xl20   inp0 inn0 l2p0 l2n0 vbq vcc 0 tree_l2
xpre0  l2p0 l2n0 t0 t0 outp0 outn0 outp0 outn0 svo0 svo0 vbq vcc 0 preamp
xlat0  outp0 outn0 ckp ckn qp0 qn0 vbs vcc 0 latch

vin1p  srcp1 0 dc {vdd-0.88}
vin1n  srcn1 0 dc {vdd-0.88}
rin1p  srcp1 inp1 50
rin1n  srcn1 inn1 50
xl21   inp1 inn1 l2p1 l2n1 vbq vcc 0 tree_l2
xpre1  l2p1 l2n1 t0 t0 outp1 outn1 fbp1 fbn1 svo1 svo1 vbq vcc 0 preamp
vprb1p fbp1 outp1 dc 0 ac 1
vprb1n fbn1 outn1 dc 0 ac 1 180
xlat1  outp1 outn1 ckp ckn qp1 qn1 vbs vcc 0 latch

vin2p  srcp2 0 dc {vdd-0.88}
vin2n  srcn2 0 dc {vdd-0.88}
rin2p  srcp2 inp2 50
rin2n  srcn2 inn2 50
xl22   inp2 inn2 l2p2 l2n2 vbq vcc 0 tree_l2
xpre2  l2p2 l2n2 t0 t0 outp2 outn2 fbp2 fbn2 svo2 svo2 vbq vcc 0 preamp
vprb2p fbp2 outp2 dc 0
vprb2n fbn2 outn2 dc 0
xlat2  outp2 outn2 ckp ckn qp2 qn2 vbs vcc 0 latch
iinjp  0 outp2 dc 0 ac 1
iinjn  0 outn2 dc 0 ac 1 180

* ---------------------------------------------------------------- servo probe
* Copy 3 closes Rf and opens the summing clamp's common-mode servo between
* SVO and SVI. The servo moves the common mode, which reaches every copy
* through the shared VB lines, so its two injections run as two analyses
* of this one copy rather than in two copies at once.
vin3p  srcp3 0 dc {vdd-0.88}
vin3n  srcn3 0 dc {vdd-0.88}
rin3p  srcp3 inp3 50
rin3n  srcn3 inn3 50
xl23   inp3 inn3 l2p3 l2n3 vbq vcc 0 tree_l2
xpre3  l2p3 l2n3 t0 t0 outp3 outn3 outp3 outn3 svo3 svi3 vbq vcc 0 preamp
vsrv3  svi3 svo3 dc 0 ac 0
isrv3  0 svo3 dc 0 ac 0
xlat3  outp3 outn3 ckp ckn qp3 qn3 vbs vcc 0 latch

* The summing clamp's servo loops have no stable start in Newton iteration
* at fast without start values, so its nodes start near their levels.
.nodeset v(xpre0.catchhi)={vdd-0.29} v(xpre0.catchmid)={vdd-0.99} v(xpre0.catchlo)={vdd-1.69}
.nodeset v(xpre1.catchhi)={vdd-0.29} v(xpre1.catchmid)={vdd-0.99} v(xpre1.catchlo)={vdd-1.69}
.nodeset v(xpre2.catchhi)={vdd-0.29} v(xpre2.catchmid)={vdd-0.99} v(xpre2.catchlo)={vdd-1.69}
.nodeset v(xpre3.catchhi)={vdd-0.29} v(xpre3.catchmid)={vdd-0.99} v(xpre3.catchlo)={vdd-1.69}
.nodeset v(xpre0.sumcm)={vdd-0.99} v(xpre1.sumcm)={vdd-0.99} v(xpre2.sumcm)={vdd-0.99} v(xpre3.sumcm)={vdd-0.99}
.nodeset v(xpre0.railb)={vdd-0.89} v(xpre1.railb)={vdd-0.89} v(xpre2.railb)={vdd-0.89} v(xpre3.railb)={vdd-0.89}
.nodeset v(svo0)={vdd-0.60} v(svo1)={vdd-0.60} v(svo2)={vdd-0.60} v(svo3)={vdd-0.60}

.control
save l2p0 l2n0 outp0 outn0 fbp1 fbn1 fbp2 fbn2 vprb1p#branch vprb1n#branch vprb2p#branch vprb2n#branch
+ svi3 vsrv3#branch
ac dec 50 1e6 1e11

* gain and bandwidth
let gain = (v(outp0)-v(outn0))/(v(l2p0)-v(l2n0))
let gmag = abs(gain)
let g0 = gmag[0]
let g3 = g0/sqrt(2)
meas ac f3db when gmag=g3 fall=1

* Tian return ratio of the differential loop. The current is injected on
* the follower side, so the probe current is corrected by the injected 1 A.
let vx1 = (v(fbp1)-v(fbn1))/2
let ix1 = (i(vprb1p)-i(vprb1n))/2
let vx2 = (v(fbp2)-v(fbn2))/2
let ix2 = (i(vprb2p)-i(vprb2n))/2 + 1
let T = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
wrdata preamp_loop.txt T


if g0 > 0
  let gain_db = db(g0)
  echo "gain_db = $&gain_db"
end
if f3db > 0
  let bw_ghz = f3db/1e9
  echo "bw_ghz = $&bw_ghz"
end

* the servo, a single-ended loop, voltage then current injection
alter @vsrv3[acmag] = 1
ac dec 50 1e6 1e11
let sx1 = v(svi3)
let sj1 = i(vsrv3)
alter @vsrv3[acmag] = 0
alter @isrv3[acmag] = 1
ac dec 50 1e6 1e11
let sx2 = v(svi3)
let sj2 = i(vsrv3) + 1
let S = -1/(1-1/(2*(ac2.sj1*sx2-ac2.sx1*sj2)+ac2.sx1+sj2))
wrdata preamp_servo.txt S
.endc
.end
