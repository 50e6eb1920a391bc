* ----------------------------------------------------------------------
* bias.sp    IREF mirror with beta helpers for VBQ and VBS
* ----------------------------------------------------------------------

.subckt bias IREF VBQ VBS VCC VSS

* Every npn13G2 runs with selft=0. The hottest device in the design is an
* L1 follower at about 1 mW (1.5 K of rise), while the kit's thermal node
* returns NaN at the first Newton step and in devices that are switched
* off, which sends the operating point into gmin stepping.

* ---------------------------------------------------------------- reference
* The collector resistor drops 0.4 V, so that the reference Vce stays
* under 1.5 V at 3.465 V and -40 C, where the IREF node sits two cold Vbe
* above VSS. The base resistor is opened by the bias testbench to break
* the loop.
XQREF   collector base      emitter  VSS  npn13G2 Nx=1 selft=0  ; sink unit
XRREF   emitter   VSS       VSS           rppd w=1u l=1.7u  b=0 ; 505 ohm, 50 mV
XRCOL   IREF      collector VSS           rppd w=1u l=15.4u b=0 ; 4 kohm
XRBASE  VBQ       base      VSS           rppd w=1u l=1u    b=0 ; 330 ohm

* ---------------------------------------------------------------- compensation
XCC     IREF      VSS                     cap_cmim w=36u l=36u  ; 2 pF, dominant pole

* ---------------------------------------------------------------- IREF pull-down
* Holds the helper bases at VSS when IREF is absent. With an open base the
* helpers avalanche near BVceo (base current out of the base at 1.3 V of
* Vcb and 85 C) and hold the VB lines near 0.5 V. 1.4 Mohm still latched
* at bcs and 85 C, so this takes half of that and costs 2.4 uA of IREF.
XRPD    IREF      VSS       VSS           rppd w=0.5u l=40u b=31 ; 670 kohm

* ---------------------------------------------------------------- helpers
XQHQ    helper    IREF      VBQ      VSS  npn13G2 Nx=2 selft=0  ; 0.15 mA
XRPDQ   VBQ       VSS       VSS           rppd w=1u l=32u b=0   ; 8.4 kohm, 0.1 mA
XQHS    helper    IREF      VBS      VSS  npn13G2 Nx=2 selft=0
XRPDS   VBS       VSS       VSS           rppd w=1u l=32u b=0

* ---------------------------------------------------------------- helper collector
* A follower splits VCC - VBQ between itself and the helpers. Its base sits
* two diodes plus 70% of the remaining supply above VSS, so each
* helper keeps at least Vbe of Vce (out of saturation at slow and cold)
* and neither device passes 1.5 V at fast. The string returns to VSS, not
* to a VB line, so it never lifts a sink without IREF.
XQTOP   VCC       split     helper   VSS  npn13G2 Nx=4 selft=0  ; both helpers
XRSPLIT VCC       split     VSS           rppd w=1u l=77u b=0   ; 20 kohm
XDSP1   split     split     stack    VSS  npn13G2 Nx=1 selft=0  ; 25 to 35 uA
XDSP2   stack     stack     shift    VSS  npn13G2 Nx=1 selft=0
XRSHIFT shift     VSS       VSS           rppd w=1u l=180.4u b=0 ; 46.7 kohm

.ends bias
