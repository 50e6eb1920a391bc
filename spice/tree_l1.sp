* ----------------------------------------------------------------------
* tree_l1.sp    level-1 emitter-follower pair, 3 mA a side
* ----------------------------------------------------------------------

.subckt tree_l1 INP INN OUTP OUTN VBQ VCC VSS

* ---------------------------------------------------------------- followers
XQFP1  VCC INP OUTP VSS  npn13G2 Nx=10  ; 0.1 mA per unit
XQFP2  VCC INP OUTP VSS  npn13G2 Nx=10
XQFP3  VCC INP OUTP VSS  npn13G2 Nx=10
XQFN1  VCC INN OUTN VSS  npn13G2 Nx=10
XQFN2  VCC INN OUTN VSS  npn13G2 Nx=10
XQFN3  VCC INN OUTN VSS  npn13G2 Nx=10

* ---------------------------------------------------------------- sink level shift
* The rsil drop and the diode keep every sink under 1.5 V Vce at 3.465 V
* with the input at the top of its window. rsil rises with temperature,
* so the drop is largest where the emitters are highest.
XRSP  OUTP dropp VSS         rsil w=6u l=180u b=0  ; 0.65 V at 3 mA, schematic at fast
XRSN  OUTN dropn VSS         rsil w=6u l=180u b=0
XDP1  dropp dropp sinkp VSS  npn13G2 Nx=10        ; 0.1 mA per unit
XDP2  dropp dropp sinkp VSS  npn13G2 Nx=10
XDP3  dropp dropp sinkp VSS  npn13G2 Nx=10
XDN1  dropn dropn sinkn VSS  npn13G2 Nx=10
XDN2  dropn dropn sinkn VSS  npn13G2 Nx=10
XDN3  dropn dropn sinkn VSS  npn13G2 Nx=10

* ---------------------------------------------------------------- sinks
* Ten-unit sinks with one tenth of the unit resistor carry the unit density.
* The L1 sinks match nothing, so three instances a side serve.
XQSP1  sinkp VBQ emitp1 VSS  npn13G2 Nx=10         ; 1 mA, ten sink units
XRSP1  emitp1 VSS VSS        rppd w=10u l=1.7u b=0 ; 50.5 ohm, 50 mV
XQSP2  sinkp VBQ emitp2 VSS  npn13G2 Nx=10
XRSP2  emitp2 VSS VSS        rppd w=10u l=1.7u b=0
XQSP3  sinkp VBQ emitp3 VSS  npn13G2 Nx=10
XRSP3  emitp3 VSS VSS        rppd w=10u l=1.7u b=0
XQSN1  sinkn VBQ emitn1 VSS  npn13G2 Nx=10
XRSN1  emitn1 VSS VSS        rppd w=10u l=1.7u b=0
XQSN2  sinkn VBQ emitn2 VSS  npn13G2 Nx=10
XRSN2  emitn2 VSS VSS        rppd w=10u l=1.7u b=0
XQSN3  sinkn VBQ emitn3 VSS  npn13G2 Nx=10
XRSN3  emitn3 VSS VSS        rppd w=10u l=1.7u b=0

.ends tree_l1
