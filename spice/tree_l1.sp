* ----------------------------------------------------------------------
* tree_l1.sp    level-1 emitter-follower pair, 3 mA a side
* ----------------------------------------------------------------------

.subckt tree_l1 INP INN OUTP OUTN VBQ VCC VSS

* Every npn13G2 runs with selft=0. The hottest device in the design is an
* L1 follower at about 1 mW (1.5 K of rise), while the kit's thermal node
* returns NaN at the first Newton step and in devices that are switched
* off, which sends the operating point into gmin stepping.

* ---------------------------------------------------------------- followers
XQFP1  VCC    INP    OUTP   VSS  npn13G2 Nx=10 selft=0  ; 0.1 mA per unit
XQFP2  VCC    INP    OUTP   VSS  npn13G2 Nx=10 selft=0
XQFP3  VCC    INP    OUTP   VSS  npn13G2 Nx=10 selft=0
XQFN1  VCC    INN    OUTN   VSS  npn13G2 Nx=10 selft=0
XQFN2  VCC    INN    OUTN   VSS  npn13G2 Nx=10 selft=0
XQFN3  VCC    INN    OUTN   VSS  npn13G2 Nx=10 selft=0

* ---------------------------------------------------------------- sink level shift
* One diode tracks the follower Vbe above it, and the rppd drop (0.66 V
* at 3 mA, +-10%) holds the sink between 0.3 V and 1.5 V from slow and hot
* to fast and cold.
XRSP   OUTP   dropp  VSS         rppd w=15u l=12.4u b=0  ; 220 ohm, 0.2 mA/um
XRSN   OUTN   dropn  VSS         rppd w=15u l=12.4u b=0
XDP1   dropp  dropp  sinkp  VSS  npn13G2 Nx=10 selft=0   ; 0.1 mA per unit
XDP2   dropp  dropp  sinkp  VSS  npn13G2 Nx=10 selft=0
XDP3   dropp  dropp  sinkp  VSS  npn13G2 Nx=10 selft=0
XDN1   dropn  dropn  sinkn  VSS  npn13G2 Nx=10 selft=0
XDN2   dropn  dropn  sinkn  VSS  npn13G2 Nx=10 selft=0
XDN3   dropn  dropn  sinkn  VSS  npn13G2 Nx=10 selft=0

* ---------------------------------------------------------------- sinks
* Ten-unit sinks with one tenth of the unit resistor carry the unit density.
* The L1 sinks match nothing, so three instances a side serve.
XQSP1  sinkp  VBQ    emitp1 VSS  npn13G2 Nx=10 selft=0   ; 1 mA, ten sink units
XRSP1  emitp1 VSS    VSS         rppd w=10u l=1.7u b=0   ; 50.5 ohm, 50 mV
XQSP2  sinkp  VBQ    emitp2 VSS  npn13G2 Nx=10 selft=0
XRSP2  emitp2 VSS    VSS         rppd w=10u l=1.7u b=0
XQSP3  sinkp  VBQ    emitp3 VSS  npn13G2 Nx=10 selft=0
XRSP3  emitp3 VSS    VSS         rppd w=10u l=1.7u b=0
XQSN1  sinkn  VBQ    emitn1 VSS  npn13G2 Nx=10 selft=0
XRSN1  emitn1 VSS    VSS         rppd w=10u l=1.7u b=0
XQSN2  sinkn  VBQ    emitn2 VSS  npn13G2 Nx=10 selft=0
XRSN2  emitn2 VSS    VSS         rppd w=10u l=1.7u b=0
XQSN3  sinkn  VBQ    emitn3 VSS  npn13G2 Nx=10 selft=0
XRSN3  emitn3 VSS    VSS         rppd w=10u l=1.7u b=0

.ends tree_l1
