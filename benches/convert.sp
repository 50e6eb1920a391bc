HUBCAT convert bench
* ----------------------------------------------------------------------
* convert.sp    64-sample coherent sine through the whole converter
* ----------------------------------------------------------------------

.include ../spice/hubcat.sp

.param vdd=3.3 vdd_logic=1.2

* KLU, because the sparse solver takes twice as long on this deck. The
* other benches keep the sparse solver, since KLU lost operating points of
* the tree bench at the fast corner.
.option klu

* d_cosim makes ngspice cut the truncation tolerance to 1. Both settings gave
* the same 64 codes at tt, and 7 takes 40% less CPU time.
.option xtrtol=7

* input: 31 cycles in 64 samples, -1 dBFS of 400 mV at the pins
.param fin=968.75e6
.param apin={0.2*pwr(10,-1/20)*vdd/3.3}
.param phase=17
.param cmsrc={vdd-0.2}

* supplies and reference
vcc  vcc  0 {vdd}
vdd  vdd  0 {vdd_logic}
iref vcc  iref 100u

* input source, 50 ohm a side, twice the pin amplitude
vsp  sp 0 sin({cmsrc} {apin} {fin} 0 0 {phase})
vsn  sn 0 sin({cmsrc} {-apin} {fin} 0 0 {phase})
rsp  sp inp 50
rsn  sn inn 50

* clock source, 0.4 V p-p at the pins, falling edges at 0.25 ns + k x 0.5 ns
vcp  cp 0 pulse({cmsrc+0.2} {cmsrc-0.2} 240p 20p 20p 230p 500p)
vcn  cn 0 pulse({cmsrc-0.2} {cmsrc+0.2} 240p 20p 20p 230p 500p)
rcp  cp clkp 50
rcn  cn clkn 50

* reset released early, so that the lanes hold valid codes from the first
* sample after the settling time
vrst rst_n 0 pwl(0 0 0.3n 0 0.32n {vdd_logic})

xdut inp inn clkp clkn iref rst_n de0 de1 de2 do0 do1 do2 lane_clk vcc vdd 0 hubcat

* Start the divider and every slave decided, at the levels that they keep in
* the run at tt (0.32 V and 0.38 V of split). An .ic holds these nodes during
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

* Start values for every named npn13G2 terminal, from the held operating
* point of the three corners (benches/nodesets.py). Without them Newton
* iteration fails and the operating point falls back to gmin stepping.
.include convert_nodesets.sp

.control
* Keep the terminals of every npn13G2 for the forward-Vbc scan, and no
* inner node of the kit's devices, which would fill 1 GB. A save command
* after the sourced script would replace its saves, so these come first.
save v(inp) v(inn) v(clkp) v(clkn) v(lane_clk) v(de0) v(de1) v(de2) v(do0) v(do1) v(do2)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.clko)
shell python3 $ROOT/benches/measure.py saves .
source saves.cmd
set filetype=binary
tran 5p 38n 0 25p
write convert.raw
linearize
set wr_singlescale
let vid = v(inp) - v(inn)
let vclk = v(clkp) - v(clkn)
wrdata convert.txt vid vclk v(lane_clk) v(de0) v(de1) v(de2) v(do0) v(do1) v(do2)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.clko)
rusage time
.endc

.end
