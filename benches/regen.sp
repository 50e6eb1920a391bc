HUBCAT slice regeneration after an opposite full-scale decision
* ----------------------------------------------------------------------
* regen.sp    outer and centre slice regeneration, 5 mV overdrive
* ----------------------------------------------------------------------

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
xclk  clkp clkn ckp ckn lckp lckn vbs vcc 0 clkbuf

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
xs0   in0p in0n tm3 tp3 ckp ckn out0p out0n vbq vbs vcc 0 slice
xe0   out0p out0n bit0 vbs vcc vdd 0 ecl2cmos

* ---------------------------------------------------------------- centre slice
b3p src3p 0 v = {cm} + 0.5*({over/gain} - ({full} + {over/gain})*pwl(time, 0, 0, 0.30e-9, 0, 0.32e-9, 1, 1.30e-9, 1, 1.32e-9, 0, 1, 0))
b3n src3n 0 v = {cm} - 0.5*({over/gain} - ({full} + {over/gain})*pwl(time, 0, 0, 0.30e-9, 0, 0.32e-9, 1, 1.30e-9, 1, 1.32e-9, 0, 1, 0))
rin3p src3p in3p 50
rin3n src3n in3n 50
xs3   in3p in3n t0 t0 ckp ckn out3p out3n vbq vbs vcc 0 slice
xe3   out3p out3n bit3 vbs vcc vdd 0 ecl2cmos

* Nodeset the divider and the slaves out of their balanced points, where the
* operating point would leave them metastable.
.nodeset v(xclk.bp)={vdd-0.15} v(xclk.bn)={vdd-0.45} v(xclk.ap)={vdd-0.15} v(xclk.an)={vdd-0.45}
.nodeset v(out0p)={vdd-1.25} v(out0n)={vdd-0.97}
.nodeset v(out3p)={vdd-0.97} v(out3n)={vdd-1.25}

.control
save ckp ckn out0p out0n out3p out3n xs0.l2p xs0.l2n xs3.l2p xs3.l2n tm3 tp3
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
  let VCLK = v(ckp) - v(ckn)
  let VOUT0 = v(out0p) - v(out0n)
  let VOUT3 = v(out3p) - v(out3n)
  wrdata regen.txt VCLK VOUT0 VOUT3
end
.endc
.end
