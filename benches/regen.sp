HUBCAT slice regeneration after an opposite full-scale decision
* ----------------------------------------------------------------------
* regen.sp    outer and centre slice regeneration on the clock spine
* ----------------------------------------------------------------------

* KLU, as in the converter bench, because the seven slices make the sparse
* solver several times slower
.option klu

.param vdd=3.3
.param vdd_logic=1.2

* ---------------------------------------------------------------- stimulus levels
* Full scale follows VCC with the ladder. The level-2 follower passes 0.998
* of the input at DC (schematic at tt), so the decision levels are divided
* by it. The deck prints the overdrive that the preamp inputs receive.
.param cm={vdd-0.88}
.param full={0.2*vdd/3.3}
.param over=5m
.param gain=0.998

.include ../spice/term.sp
.include ../spice/slice.sp
.include ../spice/ladder.sp
.include ../spice/bias.sp
.include ../spice/clkbuf.sp
.include ../spice/ecl2cmos.sp

* ---------------------------------------------------------------- supplies and bias
vcc   vcc  0  {vdd}
vdd   vdd  0  {vdd_logic}
iref  vcc  iref  100u
xbias iref vbq vbs vcc 0 bias
xlad  tm3 tm2 tm1 t0 tp1 tp2 tp3 vcc 0 ladder

* ---------------------------------------------------------------- clock
* 2 GHz, 0.4 V p-p differential at the pins. CLKP falls at 0.25 ns and every
* 0.5 ns after. The edge at 1.25 ns takes the full-scale decision and the
* edge at 1.75 ns the measured one.
vclkp clkps 0 pulse({vdd} {vdd-0.4} 240p 20p 20p 230p 500p)
vclkn clknps 0 pulse({vdd-0.4} {vdd} 240p 20p 20p 230p 500p)
rclkp clkps clkp 50
rclkn clknps clkn 50
xtclk clkp clkn vcc 0 term
xclk  clkp clkn ck0p ck0n lckp lckn vbs vcc 0 clkbuf

* ---------------------------------------------------------------- clock spine
* The converter's spine, fed at slice 3 and loaded by the clock inputs of
* all seven slices, so that each measured slice sees its own position.
xrckp3 ck0p ckp3 Rparasitic r=2
xrckn3 ck0n ckn3 Rparasitic r=2
xrckp2 ckp3 ckp2 Rparasitic r=1
xrckn2 ckn3 ckn2 Rparasitic r=1
xrckp1 ckp2 ckp1 Rparasitic r=1
xrckn1 ckn2 ckn1 Rparasitic r=1
xrckp0 ckp1 ckp0 Rparasitic r=1
xrckn0 ckn1 ckn0 Rparasitic r=1
xrckp4 ckp3 ckp4 Rparasitic r=1
xrckn4 ckn3 ckn4 Rparasitic r=1
xrckp5 ckp4 ckp5 Rparasitic r=1
xrckn5 ckn4 ckn5 Rparasitic r=1
xrckp6 ckp5 ckp6 Rparasitic r=1
xrckn6 ckn5 ckn6 Rparasitic r=1
xcckp0 ckp0 0 cparasitic c=20f
xcckn0 ckn0 0 cparasitic c=20f
xcckp1 ckp1 0 cparasitic c=20f
xcckn1 ckn1 0 cparasitic c=20f
xcckp2 ckp2 0 cparasitic c=20f
xcckn2 ckn2 0 cparasitic c=20f
xcckp3 ckp3 0 cparasitic c=30f
xcckn3 ckn3 0 cparasitic c=30f
xcckp4 ckp4 0 cparasitic c=20f
xcckn4 ckn4 0 cparasitic c=20f
xcckp5 ckp5 0 cparasitic c=20f
xcckn5 ckn5 0 cparasitic c=20f
xcckp6 ckp6 0 cparasitic c=20f
xcckn6 ckn6 0 cparasitic c=20f

* ---------------------------------------------------------------- outer slice
* Slice 0 (threshold -3 LSB) sees positive full scale, its deepest overload,
* for the edges at 0.75 and 1.25 ns, and then 5 mV below its reference
* difference, read from the ladder. The sources start at the decision
* level, because at fast the transient cannot start with the converter's
* input pair in saturation.
b0p src0p 0 v = {cm} + 0.5*(v(tm3,tp3)/{gain} - {over/gain} + ({full} - v(tm3,tp3)/{gain} + {over/gain})*pwl(time, 0, 0, 0.30e-9, 0, 0.32e-9, 1, 1.30e-9, 1, 1.32e-9, 0, 1, 0))
b0n src0n 0 v = {cm} - 0.5*(v(tm3,tp3)/{gain} - {over/gain} + ({full} - v(tm3,tp3)/{gain} + {over/gain})*pwl(time, 0, 0, 0.30e-9, 0, 0.32e-9, 1, 1.30e-9, 1, 1.32e-9, 0, 1, 0))
rin0p src0p in0p 50
rin0n src0n in0n 50
xs0   in0p in0n tm3 tp3 ckp0 ckn0 out0p out0n vbq vbs vcc 0 slice
* bit-line wire and ECL to CMOS, as in the converter
xcb0p out0p 0 cparasitic c=20f
xcb0n out0n 0 cparasitic c=20f
xe0   out0p out0n bit0 vbs vcc vdd 0 ecl2cmos

* ---------------------------------------------------------------- centre slice
b3p src3p 0 v = {cm} + 0.5*({over/gain} - ({full} + {over/gain})*pwl(time, 0, 0, 0.30e-9, 0, 0.32e-9, 1, 1.30e-9, 1, 1.32e-9, 0, 1, 0))
b3n src3n 0 v = {cm} - 0.5*({over/gain} - ({full} + {over/gain})*pwl(time, 0, 0, 0.30e-9, 0, 0.32e-9, 1, 1.30e-9, 1, 1.32e-9, 0, 1, 0))
rin3p src3p in3p 50
rin3n src3n in3n 50
xs3   in3p in3n t0 t0 ckp3 ckn3 out3p out3n vbq vbs vcc 0 slice
xcb3p out3p 0 cparasitic c=20f
xcb3n out3n 0 cparasitic c=20f
xe3   out3p out3n bit3 vbs vcc vdd 0 ecl2cmos

* ---------------------------------------------------------------- clock loads
* The other five slices at mid-scale, each through its own 50 ohm, so their
* decisions stay put and their clock pairs load the spine as in the converter.
vmidp srcmp 0 {cm}
vmidn srcmn 0 {cm}
rin1p srcmp in1p 50
rin1n srcmn in1n 50
rin2p srcmp in2p 50
rin2n srcmn in2n 50
rin4p srcmp in4p 50
rin4n srcmn in4n 50
rin5p srcmp in5p 50
rin5n srcmn in5n 50
rin6p srcmp in6p 50
rin6n srcmn in6n 50
xs1   in1p in1n tm2 tp2 ckp1 ckn1 out1p out1n vbq vbs vcc 0 slice
xs2   in2p in2n tm1 tp1 ckp2 ckn2 out2p out2n vbq vbs vcc 0 slice
xs4   in4p in4n tp1 tm1 ckp4 ckn4 out4p out4n vbq vbs vcc 0 slice
xs5   in5p in5n tp2 tm2 ckp5 ckn5 out5p out5n vbq vbs vcc 0 slice
xs6   in6p in6n tp3 tm3 ckp6 ckn6 out6p out6n vbq vbs vcc 0 slice

* Nodeset the divider and the slaves out of their balanced points, where the
* operating point would leave them metastable.
.nodeset v(xclk.bp)={vdd-0.15} v(xclk.bn)={vdd-0.45} v(xclk.ap)={vdd-0.15} v(xclk.an)={vdd-0.45}
.nodeset v(out0p)={vdd-1.25} v(out0n)={vdd-0.97}
.nodeset v(out3p)={vdd-0.97} v(out3n)={vdd-1.25}
.nodeset v(out1p)={vdd-0.97} v(out1n)={vdd-1.25} v(out2p)={vdd-0.97} v(out2n)={vdd-1.25}
.nodeset v(out4p)={vdd-1.25} v(out4n)={vdd-0.97} v(out5p)={vdd-1.25} v(out5n)={vdd-0.97}
.nodeset v(out6p)={vdd-1.25} v(out6n)={vdd-0.97}

.control
save ckp0 ckn0 ckp3 ckn3 out0p out0n out3p out3n xs0.l2p xs0.l2n xs3.l2p xs3.l2n tm3 tp3
tran 1p 2.25n 1.70n 1p
if length(time) > 10
  meas tran inp0 find v(xs0.l2p) at=1.74n
  meas tran inn0 find v(xs0.l2n) at=1.74n
  meas tran refp0 find v(tm3) at=1.74n
  meas tran refn0 find v(tp3) at=1.74n
  meas tran inp3 find v(xs3.l2p) at=1.74n
  meas tran inn3 find v(xs3.l2n) at=1.74n
  let overdrive0_mv = (refp0 - refn0 - inp0 + inn0) * 1e3
  let overdrive3_mv = (inp3 - inn3) * 1e3
  echo "overdrive_mv = $&overdrive0_mv"
  echo "overdrive_centre_mv = $&overdrive3_mv"
  linearize
  let VCLK0 = v(ckp0) - v(ckn0)
  let VOUT0 = v(out0p) - v(out0n)
  let VCLK3 = v(ckp3) - v(ckn3)
  let VOUT3 = v(out3p) - v(out3n)
  wrdata regen.txt VCLK0 VOUT0 VCLK3 VOUT3
end
.endc
.end
