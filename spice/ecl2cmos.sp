* ----------------------------------------------------------------------
* ecl2cmos.sp    ECL to CMOS converter folded in current
* ----------------------------------------------------------------------

.subckt ecl2cmos INP INN OUT VBS VCC VDD VSS

* Every npn runs without self-heating (selft=0). The largest dissipation in
* the design is about 1 mW a device (1.5 K of rise), while the kit's thermal
* node returns NaN at the first Newton step and in switched-off devices, which
* sends the operating point into gmin stepping and stalls transients.

* ------------------------------------------------------------ input followers
* The followers drop the pair bases one Vbe below the latch levels, so the
* pair collectors at VCC minus an hv PMOS Vsg stay out of saturation.
XDC   VCC   VCC   COL   VSS  npn13G2 Nx=2 selft=0               ; follower Vce near 1 V
XQFP  COL   INP   BP    VSS  npn13G2 Nx=1 selft=0
XQFN  COL   INN   BN    VSS  npn13G2 Nx=1 selft=0
XRFP  BP    BPS   VSS        rppd w=1u l=22u b=0                 ; 5.8 kohm, 0.58 V at 100 uA
XRFN  BN    BNS   VSS        rppd w=1u l=22u b=0
XQSP  BPS   VBS   ESP   VSS  npn13G2 Nx=1 selft=0
XRSP  ESP   VSS   VSS        rppd w=1u l=1.7u b=0
XQSN  BNS   VBS   ESN   VSS  npn13G2 Nx=1 selft=0
XRSN  ESN   VSS   VSS        rppd w=1u l=1.7u b=0

* ------------------------------------------------------------ input pair
* The tail sits three Vbe under the latch high level, which keeps its sinks
* between 0.4 V and 1.3 V without a level shift.
XQP   CP    BP    TAIL  VSS  npn13G2 Nx=1 selft=0
XQN   CN    BN    TAIL  VSS  npn13G2 Nx=1 selft=0
XQT1  TAIL  VBS   ET1   VSS  npn13G2 Nx=1 selft=0 m=2          ; 400 uA in four sink units
XRT1  ET1   VSS   VSS        rppd w=1u l=1.7u b=0 m=2
XQT2  TAIL  VBS   ET2   VSS  npn13G2 Nx=1 selft=0 m=2
XRT2  ET2   VSS   VSS        rppd w=1u l=1.7u b=0 m=2

* ------------------------------------------------------------ fold into VDD domain
* About 0.1 mA of bleed holds the off-side Vsg above 1.1 V, so the off-side
* pair stays under 1.5 V Vce at fast and cold, and shortens its turn-on.
XRBP  CP    VSS   VSS        rppd w=0.5u l=20u b=0               ; 11 kohm
XRBN  CN    VSS   VSS        rppd w=0.5u l=20u b=0
XMDP  CP    CP    VCC VCC sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; Vsg under 1.9 V at 0.5 mA, ss and 85 C
XMDN  CN    CN    VCC VCC sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMFP  FP    CP    VCC VCC sg13_hv_pmos w=5u  l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 1:2 fold
XMFN  FN    CN    VCC VCC sg13_hv_pmos w=5u  l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* ------------------------------------------------------------ current comparator
XMNP  FP    FP    VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNN  FN    FN    VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMP  X     FP    VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; gain of 3
XMMN  PD    FN    VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPD  PD    PD    VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u    ; XMMN in saturation at 1.08 V, ss
XMPM  X     PD    VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ------------------------------------------------------------ output inverter
XMON  OUT   X     VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 20 fF and one flip-flop clock
XMOP  OUT   X     VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ecl2cmos
