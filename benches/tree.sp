HUBCAT tree testbench
* ----------------------------------------------------------------------
* tree.sp    tree bandwidth and full-scale 1 GHz waveform
* ----------------------------------------------------------------------

.include ../spice/term.sp
.include ../spice/tree_l1.sp
.include ../spice/slice.sp
.include ../spice/ladder.sp
.include ../spice/bias.sp

* KLU: with the sparse solver the operating point of the seven slices
* stopped in dynamic gmin stepping at tt and slow ("Pivot ... not found")
* and passed its time-out; with KLU and the start values below it completes
* at every corner, through gmin stepping (10 s at tt, 41 s at fast).
.option klu

.param vdd=3.3 vdd_logic=1.2

* ---------------------------------------------------------------- sources
* The source amplitude is twice the pin amplitude (100 mV a side at
* 3.3 V, scaled with VCC like the LSB).
.param apin   = {0.1*vdd/3.3}
.param cmsrc  = {vdd-0.2}
.param fin    = 1e9
.param ckcm   = {vdd-1.9}

VCC   vcc 0 {vdd}
IREF  vcc iref DC 100u

VSP   sp 0 DC {cmsrc} AC 0.5     SIN({cmsrc} {2*apin}  {fin} 0 0 0)
VSN   sn 0 DC {cmsrc} AC 0.5 180 SIN({cmsrc} {-2*apin} {fin} 0 0 0)
RSP   sp inp 50
RSN   sn inn 50

* master latches held in track
VCKP  ckp 0 {ckcm+0.3}
VCKN  ckn 0 {ckcm-0.3}

* ---------------------------------------------------------------- front end
Xterm    inp inn vcc 0 term
Xpadp    inp 0 cparasitic c=40f
Xpadn    inn 0 cparasitic c=40f
Xbias    iref vbq vbs vcc 0 bias
Xladder  tm3 tm2 tm1 t0 tp1 tp2 tp3 vcc 0 ladder
Xl1      inp inn l1p l1n vbq vcc 0 tree_l1

* ---------------------------------------------------------------- L1 spine
* 25 um of 2 um Metal3 a slice
Xrp0  l1p  l1p0 Rparasitic r=0.5
Xrn0  l1n  l1n0 Rparasitic r=0.5
Xrp1  l1p0 l1p1 Rparasitic r=0.5
Xrn1  l1n0 l1n1 Rparasitic r=0.5
Xrp2  l1p1 l1p2 Rparasitic r=0.5
Xrn2  l1n1 l1n2 Rparasitic r=0.5
Xrp3  l1p2 l1p3 Rparasitic r=0.5
Xrn3  l1n2 l1n3 Rparasitic r=0.5
Xrp4  l1p3 l1p4 Rparasitic r=0.5
Xrn4  l1n3 l1n4 Rparasitic r=0.5
Xrp5  l1p4 l1p5 Rparasitic r=0.5
Xrn5  l1n4 l1n5 Rparasitic r=0.5
Xrp6  l1p5 l1p6 Rparasitic r=0.5
Xrn6  l1n5 l1n6 Rparasitic r=0.5
Xcp   l1p  0 cparasitic c=30f
Xcn   l1n  0 cparasitic c=30f
Xcp0  l1p0 0 cparasitic c=20f
Xcn0  l1n0 0 cparasitic c=20f
Xcp1  l1p1 0 cparasitic c=20f
Xcn1  l1n1 0 cparasitic c=20f
Xcp2  l1p2 0 cparasitic c=20f
Xcn2  l1n2 0 cparasitic c=20f
Xcp3  l1p3 0 cparasitic c=20f
Xcn3  l1n3 0 cparasitic c=20f
Xcp4  l1p4 0 cparasitic c=20f
Xcn4  l1n4 0 cparasitic c=20f
Xcp5  l1p5 0 cparasitic c=20f
Xcn5  l1n5 0 cparasitic c=20f
Xcp6  l1p6 0 cparasitic c=20f
Xcn6  l1n6 0 cparasitic c=20f

* ---------------------------------------------------------------- slices
* Slice 3 is measured, the other six load the spine.
Xs0  l1p0 l1n0 tm3 tp3 ckp ckn b0p b0n vbq vbs vcc 0 slice
Xs1  l1p1 l1n1 tm2 tp2 ckp ckn b1p b1n vbq vbs vcc 0 slice
Xs2  l1p2 l1n2 tm1 tp1 ckp ckn b2p b2n vbq vbs vcc 0 slice
Xs3  l1p3 l1n3 t0  t0  ckp ckn b3p b3n vbq vbs vcc 0 slice
Xs4  l1p4 l1n4 tp1 tm1 ckp ckn b4p b4n vbq vbs vcc 0 slice
Xs5  l1p5 l1n5 tp2 tm2 ckp ckn b5p b5n vbq vbs vcc 0 slice
Xs6  l1p6 l1n6 tp3 tm3 ckp ckn b6p b6n vbq vbs vcc 0 slice

* Start values on the summing clamp's stack, servo and rail nodes, as in the
* preamp testbench. Without them a tree whose level-1 followers sit 220 ohm
* off the spine (the planted fault) reached no operating point at fast.
.nodeset v(xs0.xpre_catchhi)={vdd-0.29} v(xs0.xpre_catchmid)={vdd-0.99} v(xs0.xpre_catchlo)={vdd-1.69}
.nodeset v(xs0.xpre_sumcm)={vdd-0.99} v(xs0.xpre_railb)={vdd-0.89} v(xs0.servo)={vdd-0.60}
.nodeset v(xs1.xpre_catchhi)={vdd-0.29} v(xs1.xpre_catchmid)={vdd-0.99} v(xs1.xpre_catchlo)={vdd-1.69}
.nodeset v(xs1.xpre_sumcm)={vdd-0.99} v(xs1.xpre_railb)={vdd-0.89} v(xs1.servo)={vdd-0.60}
.nodeset v(xs2.xpre_catchhi)={vdd-0.29} v(xs2.xpre_catchmid)={vdd-0.99} v(xs2.xpre_catchlo)={vdd-1.69}
.nodeset v(xs2.xpre_sumcm)={vdd-0.99} v(xs2.xpre_railb)={vdd-0.89} v(xs2.servo)={vdd-0.60}
.nodeset v(xs3.xpre_catchhi)={vdd-0.29} v(xs3.xpre_catchmid)={vdd-0.99} v(xs3.xpre_catchlo)={vdd-1.69}
.nodeset v(xs3.xpre_sumcm)={vdd-0.99} v(xs3.xpre_railb)={vdd-0.89} v(xs3.servo)={vdd-0.60}
.nodeset v(xs4.xpre_catchhi)={vdd-0.29} v(xs4.xpre_catchmid)={vdd-0.99} v(xs4.xpre_catchlo)={vdd-1.69}
.nodeset v(xs4.xpre_sumcm)={vdd-0.99} v(xs4.xpre_railb)={vdd-0.89} v(xs4.servo)={vdd-0.60}
.nodeset v(xs5.xpre_catchhi)={vdd-0.29} v(xs5.xpre_catchmid)={vdd-0.99} v(xs5.xpre_catchlo)={vdd-1.69}
.nodeset v(xs5.xpre_sumcm)={vdd-0.99} v(xs5.xpre_railb)={vdd-0.89} v(xs5.servo)={vdd-0.60}
.nodeset v(xs6.xpre_catchhi)={vdd-0.29} v(xs6.xpre_catchmid)={vdd-0.99} v(xs6.xpre_catchlo)={vdd-1.69}
.nodeset v(xs6.xpre_sumcm)={vdd-0.99} v(xs6.xpre_railb)={vdd-0.89} v(xs6.servo)={vdd-0.60}

.save v(xs3.l2p) v(xs3.l2n)

.control
ac dec 20 1e7 1e11
let vd    = v(xs3.l2p) - v(xs3.l2n)
let gain  = db(vd)
let lf    = gain[0]
let drop  = gain - lf
let f3db  = -1
wrdata tree_ac.txt gain
meas ac f3db when drop = -3 fall = 1
set gain_db = $&lf
if f3db > 0
  let bw = f3db / 1e9
  echo "bw_ghz = $&bw"
end
echo "gain_db = $gain_db"

* 1 GHz full scale, 1 ns to settle and four whole periods kept
tran 1p 5n 1n 5p
linearize v(xs3.l2p) v(xs3.l2n)
let vout = v(xs3.l2p) - v(xs3.l2n)
wrdata tree_hd3.txt vout
.endc

.end
