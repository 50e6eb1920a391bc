HUBCAT drawn slice preamp gain
* ----------------------------------------------------------------------
* slice_gain.sp    preamp gain and bandwidth of one slice
* ----------------------------------------------------------------------

.param vdd=3.3
.param vdd_logic=1.2

.include ../spice/slice.sp
.include ../spice/ladder.sp
.include ../spice/bias.sp
.include ../spice/clkbuf.sp
.include ../spice/term.sp

* ---------------------------------------------------------------- supplies and bias
vcc   vcc  0  {vdd}
iref  vcc  iref  100u
xbias iref vbq vbs vcc 0 bias
xlad  tm3 tm2 tm1 t0 tp1 tp2 tp3 vcc 0 ladder

* ---------------------------------------------------------------- clock held in track
vclkp clkps 0 {vdd}
vclkn clknps 0 {vdd-0.4}
rclkp clkps clkp 50
rclkn clknps clkn 50
xtclk clkp clkn vcc 0 term
xclk  clkp clkn ckp ckn lckp lckn vbs vcc 0 clkbuf

* ---------------------------------------------------------------- centre slice
* The level-1 emitter sits about VCC - 0.88 V.
vinp  srcp 0 dc {vdd-0.88} ac 0.5
vinn  srcn 0 dc {vdd-0.88} ac 0.5 180
rinp  srcp inp 50
rinn  srcn inn 50
xs    inp inn t0 t0 ckp ckn outp outn vbq vbs vcc 0 slice

.control
save xs.l2p xs.l2n xs.prep xs.pren
ac dec 50 1e6 1e11
let gain = (v(xs.prep)-v(xs.pren))/(v(xs.l2p)-v(xs.l2n))
let gmag = abs(gain)
let g0 = gmag[0]
let g3 = g0/sqrt(2)
meas ac f3db when gmag=g3 fall=1
if g0 > 0
  let gain_db = db(g0)
  echo "gain_db = $&gain_db"
end
if f3db > 0
  let bw_ghz = f3db/1e9
  echo "bw_ghz = $&bw_ghz"
end
.endc
.end
