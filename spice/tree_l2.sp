* ----------------------------------------------------------------------
* tree_l2.sp    level-2 emitter-follower pair, 0.8 mA a side
* ----------------------------------------------------------------------

.subckt tree_l2 INP INN OUTP OUTN VBQ VCC VSS

* Every npn13G2 runs with selft=0. The hottest device in the design is an
* L1 follower at about 1 mW (1.5 K of rise), while the kit's thermal node
* returns NaN at the first Newton step and in devices that are switched
* off, which sends the operating point into gmin stepping.

* ---------------------------------------------------------------- collector diodes
XDP  VCC VCC collp VSS  npn13G2 Nx=7 selft=0  ; 0.11 mA per unit
XDN  VCC VCC colln VSS  npn13G2 Nx=7 selft=0

* ---------------------------------------------------------------- followers
* Seven separate instances a side average the kit's per-instance Vbe
* mismatch.
XQFP1  collp INP OUTP VSS  npn13G2 Nx=1 selft=0  ; 0.11 mA per unit
XQFP2  collp INP OUTP VSS  npn13G2 Nx=1 selft=0
XQFP3  collp INP OUTP VSS  npn13G2 Nx=1 selft=0
XQFP4  collp INP OUTP VSS  npn13G2 Nx=1 selft=0
XQFP5  collp INP OUTP VSS  npn13G2 Nx=1 selft=0
XQFP6  collp INP OUTP VSS  npn13G2 Nx=1 selft=0
XQFP7  collp INP OUTP VSS  npn13G2 Nx=1 selft=0
XQFN1  colln INN OUTN VSS  npn13G2 Nx=1 selft=0
XQFN2  colln INN OUTN VSS  npn13G2 Nx=1 selft=0
XQFN3  colln INN OUTN VSS  npn13G2 Nx=1 selft=0
XQFN4  colln INN OUTN VSS  npn13G2 Nx=1 selft=0
XQFN5  colln INN OUTN VSS  npn13G2 Nx=1 selft=0
XQFN6  colln INN OUTN VSS  npn13G2 Nx=1 selft=0
XQFN7  colln INN OUTN VSS  npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- sink level shift
* An rppd drop (0.66 V at 0.8 mA, +-10%) rather than a diode, so the sink
* keeps 0.3 V at slow and cold, where the L2 emitter sits near 1.17 V.
XRSP  OUTP sinkp VSS  rppd w=4u l=12.4u b=0  ; 825 ohm, 0.2 mA/um
XRSN  OUTN sinkn VSS  rppd w=4u l=12.4u b=0

* ---------------------------------------------------------------- sink P
XQSP01   sinkp    VBQ      emitp01  VSS      npn13G2 Nx=2 selft=0       ; 2 sink units, 200 uA
XRSP01   emitp01  VSS      VSS               rppd w=2u l=1.7u b=0       ; 252 ohm, 50 mV
XQSP03   sinkp    VBQ      emitp03  VSS      npn13G2 Nx=2 selft=0
XRSP03   emitp03  VSS      VSS               rppd w=2u l=1.7u b=0
XQSP05   sinkp    VBQ      emitp05  VSS      npn13G2 Nx=2 selft=0
XRSP05   emitp05  VSS      VSS               rppd w=2u l=1.7u b=0
XQSP07   sinkp    VBQ      emitp07  VSS      npn13G2 Nx=2 selft=0
XRSP07   emitp07  VSS      VSS               rppd w=2u l=1.7u b=0

* ---------------------------------------------------------------- sink N
XQSN01   sinkn    VBQ      emitn01  VSS      npn13G2 Nx=2 selft=0       ; 2 sink units, 200 uA
XRSN01   emitn01  VSS      VSS               rppd w=2u l=1.7u b=0       ; 252 ohm, 50 mV
XQSN03   sinkn    VBQ      emitn03  VSS      npn13G2 Nx=2 selft=0
XRSN03   emitn03  VSS      VSS               rppd w=2u l=1.7u b=0
XQSN05   sinkn    VBQ      emitn05  VSS      npn13G2 Nx=2 selft=0
XRSN05   emitn05  VSS      VSS               rppd w=2u l=1.7u b=0
XQSN07   sinkn    VBQ      emitn07  VSS      npn13G2 Nx=2 selft=0
XRSN07   emitn07  VSS      VSS               rppd w=2u l=1.7u b=0

.ends tree_l2
