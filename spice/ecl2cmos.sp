* ----------------------------------------------------------------------
* ecl2cmos.sp    ECL to CMOS converter, folded cascode
* ----------------------------------------------------------------------

.subckt ecl2cmos INP INN OUT VBS VCC VDD VSS

* Every npn runs without self-heating (selft=0). The largest dissipation in
* the design is about 1 mW a device (1.5 K of rise), while the kit's thermal
* node returns NaN at the first Newton step and in switched-off devices, which
* sends the operating point into gmin stepping and stalls transients.

* ------------------------------------------------------------ input pair
* The bases take the latch levels directly. The tail sits two Vbe under the
* latch high level, and the rppd drop keeps its sinks under 1.5 V when fast
* and cold.
XQP   CP    INP   TAIL  VSS  npn13G2 Nx=1 selft=0
XQN   CN    INN   TAIL  VSS  npn13G2 Nx=1 selft=0
XRLS  TAIL  TS    VSS        rppd w=1u l=9u b=0                 ; 2.5 kohm, 0.5 V at 200 uA
XQT1  TS    VBS   ET1   VSS  npn13G2 Nx=1 selft=0               ; 200 uA in two sink units
XRT1  ET1   VSS   VSS        rppd w=1u l=1.7u b=0
XQT2  TS    VBS   ET2   VSS  npn13G2 Nx=1 selft=0
XRT2  ET2   VSS   VSS        rppd w=1u l=1.7u b=0

* ------------------------------------------------------------ cascode bias
* The rppd drop under G1 places G2, so that the bias sink keeps about 0.5 V
* when slow and stays under 1.5 V when fast and cold, while the sources stay
* in saturation.
XMB1  G1    G1    VCC   VCC  sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u   ; 1:2.5 to the sources
XRB2  G1    G2    VSS        rppd w=1u l=46u b=0                 ; 12 kohm, 1.2 V at 100 uA
XQB   G2    VBS   EB    VSS  npn13G2 Nx=1 selft=0
XRB   EB    VSS   VSS        rppd w=1u l=1.7u b=0

* ------------------------------------------------------------ folded cascode
* Each cascode carries 50 uA with its side switched on and 250 uA with it off.
* The MIM capacitor bypasses the cascode at the edges, because the hv PMOS
* alone has a time constant of about 35 ps when slow.
XMSP  CP    G1    VCC   VCC  sg13_hv_pmos w=15u  l=0.4u ng=2 as=5.1p  ad=5.1p  ps=30.7u pd=30.7u   ; 250 uA
XMSN  CN    G1    VCC   VCC  sg13_hv_pmos w=15u  l=0.4u ng=2 as=5.1p  ad=5.1p  ps=30.7u pd=30.7u
XMCP  FP    G2    CP    VCC  sg13_hv_pmos w=6.7u l=0.4u ng=1 as=2.28p ad=2.28p ps=14.1u pd=14.1u   ; fastest width at 50 to 250 uA
XMCN  FN    G2    CN    VCC  sg13_hv_pmos w=6.7u l=0.4u ng=1 as=2.28p ad=2.28p ps=14.1u pd=14.1u
XCBP  CP    FP               cap_cmim w=11u l=11u                ; 180 fF, bottom plate on the diode node
XCBN  CN    FN               cap_cmim w=11u l=11u

* ------------------------------------------------------------ output mirrors
* OUT is driven by current directly: pulled down four times the INP-side
* current and pulled up six times the INN-side current through XMPD.
* The falling edge waits for PD to rise and release XMPO, which still
* carries about 0.6 mA 100 ps after the input crossing at fast. The PMOS
* pair is sized at 4 and 8 um, so that PD carries less gate and Miller
* load; below that the high level falls under 0.9 VDD at slow.
XMDP  FP    FP    VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMDN  FN    FN    VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMNO  OUT   FP    VSS   VSS  sg13_lv_nmos w=4.7u l=0.13u ng=1 as=1.6p  ad=1.6p  ps=10.1u pd=10.1u    ; 1 mA into 25 fF
XMNP  PD    FN    VSS   VSS  sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMPD  PD    PD    VDD   VDD  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; PD load, see above
XMPO  OUT   PD    VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ------------------------------------------------------------ operating point
* Newton iteration from zero does not find the hv PMOS diode stack, so the
* bias and fold nodes get nodesets near their levels at every corner.
.nodeset v(G1)={vdd-1.2} v(G2)={vdd-2.35} v(CP)={vdd-0.8} v(CN)={vdd-0.8}

.ends ecl2cmos
