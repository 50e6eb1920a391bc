* ----------------------------------------------------------------------
* tree_l2.sp    level-2 emitter-follower pair, 0.8 mA a side
* ----------------------------------------------------------------------

.subckt tree_l2 INP INN OUTP OUTN VBQ VCC VSS

* ---------------------------------------------------------------- collector diodes
XDP  VCC VCC collp VSS  npn13G2 Nx=7  ; 0.11 mA per unit
XDN  VCC VCC colln VSS  npn13G2 Nx=7

* ---------------------------------------------------------------- followers
* Seven separate instances a side average the kit's per-instance Vbe
* mismatch.
XQFP1  collp INP OUTP VSS  npn13G2 Nx=1  ; 0.11 mA per unit
XQFP2  collp INP OUTP VSS  npn13G2 Nx=1
XQFP3  collp INP OUTP VSS  npn13G2 Nx=1
XQFP4  collp INP OUTP VSS  npn13G2 Nx=1
XQFP5  collp INP OUTP VSS  npn13G2 Nx=1
XQFP6  collp INP OUTP VSS  npn13G2 Nx=1
XQFP7  collp INP OUTP VSS  npn13G2 Nx=1
XQFN1  colln INN OUTN VSS  npn13G2 Nx=1
XQFN2  colln INN OUTN VSS  npn13G2 Nx=1
XQFN3  colln INN OUTN VSS  npn13G2 Nx=1
XQFN4  colln INN OUTN VSS  npn13G2 Nx=1
XQFN5  colln INN OUTN VSS  npn13G2 Nx=1
XQFN6  colln INN OUTN VSS  npn13G2 Nx=1
XQFN7  colln INN OUTN VSS  npn13G2 Nx=1

* ---------------------------------------------------------------- sink level shift
XRSP  OUTP sinkp VSS  rsil w=2u l=216u b=0  ; 0.61 V at 0.8 mA, schematic at fast
XRSN  OUTN sinkn VSS  rsil w=2u l=216u b=0

* ---------------------------------------------------------------- sink P
XQSP01   sinkp    VBQ      emitp01  VSS      npn13G2 Nx=2  ; 2 sink units, 200 uA
XRSP01   emitp01  VSS      VSS      rppd w=2u l=1.7u b=0  ; 252 ohm, 50 mV
XQSP03   sinkp    VBQ      emitp03  VSS      npn13G2 Nx=2
XRSP03   emitp03  VSS      VSS      rppd w=2u l=1.7u b=0
XQSP05   sinkp    VBQ      emitp05  VSS      npn13G2 Nx=2
XRSP05   emitp05  VSS      VSS      rppd w=2u l=1.7u b=0
XQSP07   sinkp    VBQ      emitp07  VSS      npn13G2 Nx=2
XRSP07   emitp07  VSS      VSS      rppd w=2u l=1.7u b=0

* ---------------------------------------------------------------- sink N
XQSN01   sinkn    VBQ      emitn01  VSS      npn13G2 Nx=2  ; 2 sink units, 200 uA
XRSN01   emitn01  VSS      VSS      rppd w=2u l=1.7u b=0  ; 252 ohm, 50 mV
XQSN03   sinkn    VBQ      emitn03  VSS      npn13G2 Nx=2
XRSN03   emitn03  VSS      VSS      rppd w=2u l=1.7u b=0
XQSN05   sinkn    VBQ      emitn05  VSS      npn13G2 Nx=2
XRSN05   emitn05  VSS      VSS      rppd w=2u l=1.7u b=0
XQSN07   sinkn    VBQ      emitn07  VSS      npn13G2 Nx=2
XRSN07   emitn07  VSS      VSS      rppd w=2u l=1.7u b=0

.ends tree_l2
