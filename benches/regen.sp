HUBCAT slice regeneration after an opposite full-scale decision
* ----------------------------------------------------------------------
* regen.sp    slice 3 regeneration from 5 mV overdrive
* ----------------------------------------------------------------------

.param vdd=3.3
.param vdd_logic=1.2

* ---------------------------------------------------------------- overdrive
* The level-2 follower passes 0.998 of the input at DC (schematic simulation
* at tt), so 5.01 mV at the slice input gives 5 mV at the preamp input.
.param full=0.2
.param over=5.01m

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
* 0.5 ns after; the decision edge is the one at 1.75 ns.
vclkp clkps 0 pulse({vdd} {vdd-0.4} 240p 20p 20p 230p 500p)
vclkn clknps 0 pulse({vdd-0.4} {vdd} 240p 20p 20p 230p 500p)
rclkp clkps clkp 50
rclkn clknps clkn 50
xtclk clkp clkn vcc 0 term
xclk  clkp clkn ckp ckn lckp lckn vbs vcc 0 clkbuf
xelck lckp lckn lane vbs vcc vdd 0 ecl2cmos

* ---------------------------------------------------------------- input
* -200 mV until the edge at 1.25 ns has been taken, then 5 mV of overdrive
* for the decision at 1.75 ns.
vinp srcp 0 pwl(0 {vdd-0.88-full/2} 1.30n {vdd-0.88-full/2} 1.32n {vdd-0.88+over/2})
vinn srcn 0 pwl(0 {vdd-0.88+full/2} 1.30n {vdd-0.88+full/2} 1.32n {vdd-0.88-over/2})
rinp srcp inp 50
rinn srcn inn 50

* ---------------------------------------------------------------- slice and load
xs3  inp inn t0 t0 ckp ckn outp outn vbq vbs vcc 0 slice
xe3  outp outn bit vbs vcc vdd 0 ecl2cmos

* Nodeset the divider and the slave out of their balanced points, where the
* operating point would leave them metastable.
.nodeset v(xclk.bp)={vdd-0.15} v(xclk.bn)={vdd-0.45} v(xclk.ap)={vdd-0.15} v(xclk.an)={vdd-0.45}
.nodeset v(outp)={vdd-1.25} v(outn)={vdd-0.97}

.control
save ckp ckn xs3.xlat.mp xs3.xlat.mn
tran 1p 2.00n 1.70n 1p
if length(time) > 10
  linearize
  let VCLK = v(ckp)-v(ckn)
  let VOUT = v(xs3.xlat.mp)-v(xs3.xlat.mn)
  wrdata regen.txt VCLK VOUT
end
.endc
.end
