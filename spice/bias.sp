* ----------------------------------------------------------------------
* bias.sp    IREF mirror with beta helpers for VBQ and VBS
* ----------------------------------------------------------------------

.subckt bias IREF VBQ VBS VCC VSS

* Every transistor here runs without self-heating (selft=0). With it, the
* kit's thermal node stalled the first transient steps of the converter.

* ---------------------------------------------------------------- reference
* The collector resistor drops 0.4 V, so that the reference Vce stays
* under 1.5 V at 3.465 V and -40 C, where the IREF node sits two cold Vbe
* above VSS. The base resistor is opened by the bias testbench to break
* the loop.
XQREF   collector base emitter VSS    npn13G2 Nx=1 selft=0          ; sink unit
XRREF   emitter VSS VSS               rppd w=1u l=1.7u  b=0 ; 505 ohm, 50 mV
XRCOL   IREF collector VSS            rppd w=1u l=15.4u b=0 ; 4 kohm
XRBASE  VBQ base VSS                  rppd w=1u l=1u    b=0 ; 330 ohm

* ---------------------------------------------------------------- compensation
XCC     IREF VSS                      cap_cmim w=36u l=36u  ; 2 pF, dominant pole

* ---------------------------------------------------------------- VBQ helper
* Two diodes in the collector hold the helper Vce under 1.5 V at 3.465 V.
* At the slow corner the helper base then sits up to 0.35 V above its
* collector, which the cold junction tolerates.
XQHQ    helperq IREF VBQ VSS          npn13G2 Nx=2 selft=0          ; 0.14 mA, schematic at slow and fast
XDQ1    VCC VCC diodeq VSS            npn13G2 Nx=2 selft=0
XDQ2    diodeq diodeq helperq VSS     npn13G2 Nx=2 selft=0
XRPDQ   VBQ VSS VSS                   rppd w=1u l=32u b=0   ; 8.4 kohm, 0.1 mA

* ---------------------------------------------------------------- VBS helper
XQHS    helpers IREF VBS VSS          npn13G2 Nx=2 selft=0
XDS1    VCC VCC diodes VSS            npn13G2 Nx=2 selft=0
XDS2    diodes diodes helpers VSS     npn13G2 Nx=2 selft=0
XRPDS   VBS VSS VSS                   rppd w=1u l=32u b=0

.ends bias
