HUBCAT stress bench
* ----------------------------------------------------------------------
* stress.sp    full-scale transient for the largest npn13G2 Vce
* ----------------------------------------------------------------------

.include ../spice/hubcat.sp

* KLU and xtrtol as in the converter bench. With the sparse solver the run at
* ff, 3.465 V and 85 C passed its 15-minute time-out on a loaded machine.
.option klu
.option xtrtol=7

.param vdd=3.465 vdd_logic=1.32

* full scale at the pins (level_dbfs above it), common mode at the top of
* its window; cmpin is the pin common mode below VCC, and the source sits
* twice as far down
.param fin=968.75e6
.param level_dbfs=0
.param apin={0.2*vdd/3.3*pwr(10,level_dbfs/20)}
.param cmpin=0.075
.param cmsrc={vdd-2*cmpin}

* clock at its largest swing, 0.6 V p-p at the pins
.param ckcm={vdd-0.3}

* bench reference current, set to 0 for the IREF-absent case
.param iref_current=100u

vcc  vcc  0 {vdd}
vdd  vdd  0 {vdd_logic}
iref vcc  iref {iref_current}

vsp  sp 0 sin({cmsrc} {apin} {fin} 0 0 0)
vsn  sn 0 sin({cmsrc} {-apin} {fin} 0 0 0)
rsp  sp inp 50
rsn  sn inn 50

vcp  cp 0 pulse({ckcm+0.3} {ckcm-0.3} 240p 20p 20p 230p 500p)
vcn  cn 0 pulse({ckcm-0.3} {ckcm+0.3} 240p 20p 20p 230p 500p)
rcp  cp clkp 50
rcn  cn clkn 50

vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd_logic})

xdut inp inn clkp clkn iref rst_n de0 de1 de2 do0 do1 do2 lane_clk vcc vdd 0 hubcat

* Start the divider and every slave decided, held by an .ic through the
* operating point as in the converter bench. With nodesets alone the
* operating point at ss, 3.465 V and 85 C settled on the divider's balanced
* state, and the transient stopped at 0.2 ns as it left it.
.ic v(xdut.xfront.xclk.ap)={vdd-0.07} v(xdut.xfront.xclk.an)={vdd-0.39}
.ic v(xdut.xfront.xclk.bp)={vdd-0.07} v(xdut.xfront.xclk.bn)={vdd-0.39}
.ic v(xdut.b0p)={vdd-0.94} v(xdut.b0n)={vdd-1.32}
.ic v(xdut.b1p)={vdd-0.94} v(xdut.b1n)={vdd-1.32}
.ic v(xdut.b2p)={vdd-0.94} v(xdut.b2n)={vdd-1.32}
.ic v(xdut.b3p)={vdd-0.94} v(xdut.b3n)={vdd-1.32}
.ic v(xdut.b4p)={vdd-0.94} v(xdut.b4n)={vdd-1.32}
.ic v(xdut.b5p)={vdd-0.94} v(xdut.b5n)={vdd-1.32}
.ic v(xdut.b6p)={vdd-0.94} v(xdut.b6n)={vdd-1.32}

* start values of the converter bench for every named npn13G2 terminal
.include convert_nodesets.sp

.control
* Keep the terminals of every npn13G2 and no inner node of the kit's devices
shell python3 $ROOT/benches/measure.py saves .
source saves.cmd
set filetype=binary
tran 5p 5n 0 25p
write stress.raw
rusage time
.endc

.end
