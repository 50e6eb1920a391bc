HUBCAT headroom bench
* ----------------------------------------------------------------------
* headroom.sp    signal-pair sink at the low input edge
* ----------------------------------------------------------------------

.include ../spice/hubcat.sp

.param vdd=3.3 vdd_logic=1.2

* pins at VCC - 0.125 V with INP at its full-scale low, INN high
.param cmsrc={vdd-0.25}
.param half=-0.2

* bench reference current, set to 0 for the IREF-absent case
.param iref_current=100u

vcc  vcc  0 {vdd}
vdd  vdd  0 {vdd_logic}
iref vcc  iref {iref_current}

vsp  sp 0 {cmsrc+half}
vsn  sn 0 {cmsrc-half}
rsp  sp inp 50
rsn  sn inn 50

vcp  cp 0 {vdd-0.2+0.2}
vcn  cn 0 {vdd-0.2-0.2}
rcp  cp clkp 50
rcn  cn clkn 50

xdut inp inn clkp clkn iref
+ b0p b0n b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n
+ lckp lckn vbs vcc 0 hubcat_front

xe0 b0p b0n t0 vbs vcc vdd 0 ecl2cmos
xe1 b1p b1n t1 vbs vcc vdd 0 ecl2cmos
xe2 b2p b2n t2 vbs vcc vdd 0 ecl2cmos
xe3 b3p b3n t3 vbs vcc vdd 0 ecl2cmos
xe4 b4p b4n t4 vbs vcc vdd 0 ecl2cmos
xe5 b5p b5n t5 vbs vcc vdd 0 ecl2cmos
xe6 b6p b6n t6 vbs vcc vdd 0 ecl2cmos
xel lckp lckn tl vbs vcc vdd 0 ecl2cmos

* Nodeset the divider and the slave latches out of their balanced points,
* where the operating point would leave them metastable.
.nodeset v(xdut.xclk.bp)={vdd-0.15} v(xdut.xclk.bn)={vdd-0.45} v(xdut.xclk.ap)={vdd-0.15} v(xdut.xclk.an)={vdd-0.45}
.nodeset v(b0p)={vdd-0.97} v(b0n)={vdd-1.25}
.nodeset v(b1p)={vdd-0.97} v(b1n)={vdd-1.25}
.nodeset v(b2p)={vdd-0.97} v(b2n)={vdd-1.25}
.nodeset v(b3p)={vdd-0.97} v(b3n)={vdd-1.25}
.nodeset v(b4p)={vdd-0.97} v(b4n)={vdd-1.25}
.nodeset v(b5p)={vdd-0.97} v(b5n)={vdd-1.25}
.nodeset v(b6p)={vdd-0.97} v(b6n)={vdd-1.25}

.control
op
echo "vbq_v = $&v(xdut.vbq)"
echo "vbs_v = $&v(vbs)"
let vcc_ma = -1000 * i(vcc)
echo "vcc_ma = $&vcc_ma"
* The sink unit of the preamp carries half the reference current of the bias
* block. Its rppd (w=1u l=3.66u) and the reference rppd (w=1u l=1.7u) are the
* same film; 0.498 is their resistance ratio from the kit's sheet and end
* resistance, so the ratio below is unit current over its nominal 50 uA share.
let vce = v(xdut.xs3.xpre_esigp) - v(xdut.xs3.xpre_ntail)
echo "tail_vce_v = $&vce"

* no ratio without a reference drop, as with IREF at zero
if v(xdut.xbias.emitter) > 1e-3
  let ratio = 2*0.498*(v(xdut.xs3.xpre_ntail)-v(xdut.xs3.xpre_stsp1))/v(xdut.xbias.emitter)
  echo "tail_ratio = $&ratio"
end
.endc

.end
