* ----------------------------------------------------------------------
* clkbuf.sp    clock spine driver and ECL divide-by-2
* ----------------------------------------------------------------------

.subckt clkbuf CLKP CLKN CKP CKN LCKP LCKN VBS VCC VSS

* Every transistor runs without self-heating (selft=0). The largest
* dissipation in the design is about 1 mW a device (1.5 K of rise), while the
* kit's thermal node returns NaN at the first Newton step and in switched-off
* devices, which sends the operating point into gmin stepping and stalls
* transients.

* ------------------------------------------------------------ input followers
XQIP VCC CLKP FE VSS npn13G2 Nx=1 selft=0                       ; 300 uA, drives one CML base
XQIN VCC CLKN GE VSS npn13G2 Nx=1 selft=0

* The CML bases sit 0.15 V under the follower emitters, so the driver keeps
* a reverse Vbc at the largest clock swing. The capacitor bypasses the step.
XRFP FE FP VSS rppd w=1u l=1.7u b=0                     ; 505 ohm, 0.15 V at 300 uA
XRFN GE FN VSS rppd w=1u l=1.7u b=0
XCFP FE FP cap_cmim w=7u l=7u                           ; 75 fF
XCFN GE FN cap_cmim w=7u l=7u
XRIP FP FPD VSS rppd w=1u l=5.9u b=0                    ; 1.6 kohm, sink Vce 0.3 V when slow and cold
XRIN FN FND VSS rppd w=1u l=5.9u b=0
XDIP FPD FPD FPS VSS npn13G2 Nx=3 selft=0                       ; 0.1 mA per unit
XDIN FND FND FNS VSS npn13G2 Nx=3 selft=0
XQIP1 FPS VBS EIP VSS npn13G2 Nx=1 selft=0 m=3                  ; 3 sink units
XRIP1 EIP VSS VSS rppd w=1u l=1.7u b=0 m=3
XQIN1 FNS VBS EIN VSS npn13G2 Nx=1 selft=0 m=3
XRIN1 EIN VSS VSS rppd w=1u l=1.7u b=0 m=3

* ------------------------------------------------------------ CML driver
* Load diode drops the collector rail by one Vbe, so the spine followers land
* near VCC - 1.9 V.
XQTOP VCC VCC TOP VSS npn13G2 Nx=4 selft=0                      ; 0.85 V at 2 mA
* 0.2 V a side still steers all but 0.5% of each latch tail at 85 C, and
* lifts the clock crossing, so the master tail sinks keep their Vce cold.
XRLP TOP CBP VSS rppd w=2u l=0.5u b=0                   ; 100 ohm, 0.2 V swing at 2 mA
XRLN TOP CBN VSS rppd w=2u l=0.5u b=0
XQDP CBN FP TAIL VSS npn13G2 Nx=2 selft=0               ; 1 mA per unit when on
XQDN CBP FN TAIL VSS npn13G2 Nx=2 selft=0

* rppd rather than a diode, because the tail sits two cold Vbe under VCC and
* a third would leave the sinks saturated when slow and cold.
XRTAIL TAIL TAILS VSS rppd w=6u l=6.5u b=0              ; 290 ohm, 0.58 V at 2 mA
XQT1 TAILS VBS ET1 VSS npn13G2 Nx=1 selft=0 m=7                 ; 20 sink units in three groups
XRT1 ET1 VSS VSS rppd w=1u l=1.7u b=0 m=7
XQT2 TAILS VBS ET2 VSS npn13G2 Nx=1 selft=0 m=7
XRT2 ET2 VSS VSS rppd w=1u l=1.7u b=0 m=7
XQT3 TAILS VBS ET3 VSS npn13G2 Nx=1 selft=0 m=6
XRT3 ET3 VSS VSS rppd w=1u l=1.7u b=0 m=6

* ------------------------------------------------------------ spine followers
XQCP VCC VCC COLP VSS npn13G2 Nx=2 selft=0                      ; collector diode, Vce of XQSP near 1 V
XQCN VCC VCC COLN VSS npn13G2 Nx=2 selft=0
XQSP COLP CBP CKP VSS npn13G2 Nx=3 selft=0                      ; 2 mA into 14 clock bases and 150 fF
XQSN COLN CBN CKN VSS npn13G2 Nx=3 selft=0

* Plain rppd here, because the spine spans about 1 V over corners and a diode
* would leave the sinks at 0.2 V when slow and cold.
XRSP CKP CKPS VSS rppd w=6u l=6.1u b=0                  ; 275 ohm, 0.55 V at 2 mA
XRSN CKN CKNS VSS rppd w=6u l=6.1u b=0
XQSP1 CKPS VBS ESP1 VSS npn13G2 Nx=1 selft=0 m=5                ; 20 sink units per side, sets the falling edge
XRSP1 ESP1 VSS VSS rppd w=1u l=1.7u b=0 m=5
XQSP2 CKPS VBS ESP2 VSS npn13G2 Nx=1 selft=0 m=5
XRSP2 ESP2 VSS VSS rppd w=1u l=1.7u b=0 m=5
XQSP3 CKPS VBS ESP3 VSS npn13G2 Nx=1 selft=0 m=5
XRSP3 ESP3 VSS VSS rppd w=1u l=1.7u b=0 m=5
XQSP4 CKPS VBS ESP4 VSS npn13G2 Nx=1 selft=0 m=5
XRSP4 ESP4 VSS VSS rppd w=1u l=1.7u b=0 m=5
XQSN1 CKNS VBS ESN1 VSS npn13G2 Nx=1 selft=0 m=5
XRSN1 ESN1 VSS VSS rppd w=1u l=1.7u b=0 m=5
XQSN2 CKNS VBS ESN2 VSS npn13G2 Nx=1 selft=0 m=5
XRSN2 ESN2 VSS VSS rppd w=1u l=1.7u b=0 m=5
XQSN3 CKNS VBS ESN3 VSS npn13G2 Nx=1 selft=0 m=5
XRSN3 ESN3 VSS VSS rppd w=1u l=1.7u b=0 m=5
XQSN4 CKNS VBS ESN4 VSS npn13G2 Nx=1 selft=0 m=5
XRSN4 ESN4 VSS VSS rppd w=1u l=1.7u b=0 m=5

* ------------------------------------------------------------ divider master
* Transparent while CKP is low. Clocked from the CML collectors, which sit one
* Vbe above the spine and leave the divider tails their headroom at slow.
XRAT VCC ATOP VSS rppd w=1u l=1.25u b=0                 ; 0.15 V shift, LCKP high near VCC - 1 V
XRAP ATOP AP VSS rppd w=1u l=2.5u b=0                   ; 0.3 V swing at 400 uA
XRAN ATOP AN VSS rppd w=1u l=2.5u b=0
XQA1 AN BN EAT VSS npn13G2 Nx=1 selft=0
XQA2 AP BP EAT VSS npn13G2 Nx=1 selft=0
XQA3 AN AP EAH VSS npn13G2 Nx=1 selft=0
XQA4 AP AN EAH VSS npn13G2 Nx=1 selft=0
XQA5 EAT CBN TA VSS npn13G2 Nx=1 selft=0
XQA6 EAH CBP TA VSS npn13G2 Nx=1 selft=0
* Keep-alive between the emitter nodes, about 20 uA into the pair that the
* clock turns off, so that none of its transistors sits under 0.3 V of Vbe.
XRKA EAT EAH VSS rppd w=1u l=15u b=0                    ; 3.9 kohm
XDTA TA TA TAS VSS npn13G2 Nx=2 selft=0                         ; level shift
XQTA1 TAS VBS ETA1 VSS npn13G2 Nx=1 selft=0 m=2                 ; 4 sink units in two groups
XRTA1 ETA1 VSS VSS rppd w=1u l=1.7u b=0 m=2
XQTA2 TAS VBS ETA2 VSS npn13G2 Nx=1 selft=0 m=2
XRTA2 ETA2 VSS VSS rppd w=1u l=1.7u b=0 m=2

* ------------------------------------------------------------ divider slave
* Transparent while CKP is high, so the lane clock toggles on its rising edge.
XRBT VCC BTOP VSS rppd w=1u l=1.25u b=0
XRBP BTOP BP VSS rppd w=1u l=2.5u b=0
XRBN BTOP BN VSS rppd w=1u l=2.5u b=0
XQB1 BN AP EBT VSS npn13G2 Nx=1 selft=0
XQB2 BP AN EBT VSS npn13G2 Nx=1 selft=0
XQB3 BN BP EBH VSS npn13G2 Nx=1 selft=0
XQB4 BP BN EBH VSS npn13G2 Nx=1 selft=0
XQB5 EBT CBP TB VSS npn13G2 Nx=1 selft=0
XQB6 EBH CBN TB VSS npn13G2 Nx=1 selft=0
XRKB EBT EBH VSS rppd w=1u l=15u b=0                    ; 3.9 kohm keep-alive
XDTB TB TB TBS VSS npn13G2 Nx=2 selft=0
XQTB1 TBS VBS ETB1 VSS npn13G2 Nx=1 selft=0 m=2
XRTB1 ETB1 VSS VSS rppd w=1u l=1.7u b=0 m=2
XQTB2 TBS VBS ETB2 VSS npn13G2 Nx=1 selft=0 m=2
XRTB2 ETB2 VSS VSS rppd w=1u l=1.7u b=0 m=2

* ------------------------------------------------------------ lane clock followers
XQLP VCC BP LCKP VSS npn13G2 Nx=1 selft=0                       ; 300 uA into one ecl2cmos and 50 fF
XQLN VCC BN LCKN VSS npn13G2 Nx=1 selft=0
XRLP1 LCKP LCKPD VSS rppd w=1u l=5.3u b=0              ; 1.44 kohm, sink Vce 0.3 V when slow and cold
XRLN1 LCKN LCKND VSS rppd w=1u l=5.3u b=0
XDLP LCKPD LCKPD LCKPS VSS npn13G2 Nx=3 selft=0
XDLN LCKND LCKND LCKNS VSS npn13G2 Nx=3 selft=0
XQLP1 LCKPS VBS ELP VSS npn13G2 Nx=1 selft=0 m=3
XRLP2 ELP VSS VSS rppd w=1u l=1.7u b=0 m=3
XQLN1 LCKNS VBS ELN VSS npn13G2 Nx=1 selft=0 m=3
XRLN2 ELN VSS VSS rppd w=1u l=1.7u b=0 m=3

.ends clkbuf
