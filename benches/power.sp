HUBCAT power bench
* ----------------------------------------------------------------------
* power.sp    supply power of the transistor-level converter
* ----------------------------------------------------------------------

.include ../spice/hubcat.sp

* KLU and xtrtol as in the converter bench: with the sparse solver and the
* truncation tolerance that d_cosim sets, this 5 ns run passed 30 minutes on
* two cores.
.option klu
.option xtrtol=7

.param vdd=3.3 vdd_logic=1.2
.param fin=968.75e6
.param apin={0.2*pwr(10,-1/20)*vdd/3.3}
.param cmsrc={vdd-0.2}

vcc  vcc  0 {vdd}
vdd  vdd  0 {vdd_logic}
iref vcc  iref 100u

vsp  sp 0 sin({cmsrc} {apin} {fin} 0 0 17)
vsn  sn 0 sin({cmsrc} {-apin} {fin} 0 0 17)
rsp  sp inp 50
rsn  sn inn 50

vcp  cp 0 pulse({cmsrc+0.2} {cmsrc-0.2} 240p 20p 20p 230p 500p)
vcn  cn 0 pulse({cmsrc-0.2} {cmsrc+0.2} 240p 20p 20p 230p 500p)
rcp  cp clkp 50
rcn  cn clkn 50

vrst rst_n 0 pwl(0 0 0.5n 0 0.52n {vdd_logic})

xdut inp inn clkp clkn iref rst_n de0 de1 de2 do0 do1 do2 lane_clk vcc vdd 0 hubcat

* the bench sources' own dissipation is not the IP's: only VCC, VDD and IREF count
* Start the divider and every slave decided. An .ic holds these nodes during
* the operating point, whatever path Newton iteration takes, where a nodeset
* is lost once gmin stepping starts and leaves the slaves balanced.
.ic v(xdut.xfront.xclk.ap)={vdd-0.07} v(xdut.xfront.xclk.an)={vdd-0.39}
.ic v(xdut.xfront.xclk.bp)={vdd-0.07} v(xdut.xfront.xclk.bn)={vdd-0.39}
.ic v(xdut.b0p)={vdd-0.94} v(xdut.b0n)={vdd-1.32}
.ic v(xdut.b1p)={vdd-0.94} v(xdut.b1n)={vdd-1.32}
.ic v(xdut.b2p)={vdd-0.94} v(xdut.b2n)={vdd-1.32}
.ic v(xdut.b3p)={vdd-0.94} v(xdut.b3n)={vdd-1.32}
.ic v(xdut.b4p)={vdd-0.94} v(xdut.b4n)={vdd-1.32}
.ic v(xdut.b5p)={vdd-0.94} v(xdut.b5n)={vdd-1.32}
.ic v(xdut.b6p)={vdd-0.94} v(xdut.b6n)={vdd-1.32}

.control
save i(vcc) i(vdd) v(iref) v(vcc) v(vdd)
tran 5p 5n 0 25p
meas tran icc avg i(vcc) from=1n to=5n
meas tran idd avg i(vdd) from=1n to=5n
meas tran viref avg v(iref) from=1n to=5n
let vccv = v(vcc)[0]
let vddv = v(vdd)[0]
let analog = -icc*vccv - idd*vddv - 100u*(vccv - viref)
if analog > 0
  let analog_mw = analog*1000
  let vcc_ma = -icc*1000
  let vdd_ma = -idd*1000
  echo "analog_mw = $&analog_mw"
  echo "vcc_ma = $&vcc_ma"
  echo "vdd_ma = $&vdd_ma"
end
rusage time
.endc

.end
