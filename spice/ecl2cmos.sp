* ----------------------------------------------------------------------
* ecl2cmos.sp    ECL to CMOS converter folded in current
* ----------------------------------------------------------------------

.subckt ecl2cmos INP INN OUT VBS VCC VDD VSS

* ------------------------------------------------------------ input pair
* The npn devices run without self-heating (selft=0), because the kit's
* thermal node returns NaN in a fully-off switch and stalls the operating point.
XQP   CP    INP  TAIL  VSS  npn13G2 Nx=1 selft=0
XQN   CN    INN  TAIL  VSS  npn13G2 Nx=1 selft=0

* 600 uA tail in three instances of two units. The tail sits near
* VCC - 1.8 V, so rsil keeps the sinks under 1.5 V Vce at fast.
XRT   TAIL  TAILS VSS  rsil w=1u l=55u b=0                ; 0.3 V at 600 uA
XQT1  TAILS VBS  ET1   VSS  npn13G2 Nx=1 selft=0 m=2
XRT1  ET1   VSS  VSS   rppd w=1u l=1.7u b=0 m=2
XQT2  TAILS VBS  ET2   VSS  npn13G2 Nx=1 selft=0 m=2
XRT2  ET2   VSS  VSS   rppd w=1u l=1.7u b=0 m=2
XQT3  TAILS VBS  ET3   VSS  npn13G2 Nx=1 selft=0 m=2
XRT3  ET3   VSS  VSS   rppd w=1u l=1.7u b=0 m=2

* ------------------------------------------------------------ fold into VDD domain
* Bleed resistors keep both hv diodes conducting, so the off side never
* falls into subthreshold, where it would recover over hundreds of ps.
XRBP  CP    VSS  VSS   rppd w=0.5u l=15u b=0               ; 8 kohm, about 0.2 mA
XRBN  CN    VSS  VSS   rppd w=0.5u l=15u b=0
XMDP  CP    CP   VCC VCC sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u   ; Vsg 1.6 V at full current
XMDN  CN    CN   VCC VCC sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMFP  FP    CP   VCC VCC sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 1:4 fold
XMFN  FN    CN   VCC VCC sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------ current comparator
* X is pulled down by the INP side and pulled up by the INN side through
* the lv PMOS mirror. Every lv node is supplied from VDD only.
XMNP  FP    FP   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNN  FN    FN   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMP  X     FP   VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; gain of 3
XMMN  PD    FN   VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPD  PD    PD   VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMPM  X     PD   VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* ------------------------------------------------------------ output inverter
XMON  OUT   X    VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 23 fF load
XMOP  OUT   X    VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends ecl2cmos
