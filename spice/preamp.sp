* ----------------------------------------------------------------------
* preamp.sp    Cherry Hooper preamp with signal and reference pairs
* ----------------------------------------------------------------------

.subckt preamp INP INN REFP REFN OUTP OUTN RFP RFN VBQ VCC VSS

* Every npn13G2 runs without self-heating (selft=0). The largest dissipation
* is about 1 mW a device (the level-1 followers, about 1.5 K of rise), while
* the kit's thermal node returns NaN at the first Newton step and in
* switched-off devices, which sends every operating point into gmin
* stepping and stalls transients.

* ---------------------------------------------------------------- signal pair
* Six separate instances a side average the kit's per-instance Vbe
* mismatch.
XQSP1    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0     ; 67 uA per unit
XQSP2    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP3    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP4    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP5    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP6    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSN1    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN2    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN3    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN4    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN5    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN6    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- reference pair
* REFN steers into the INP side, so the summed currents balance where
* V(INP) - V(INN) = V(REFP) - V(REFN).
XQRN1    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN2    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN3    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN4    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN5    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN6    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRP1    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP2    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP3    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP4    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP5    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP6    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- degeneration
* Split tails put no DC current through these 300 ohm strings.
XRDS1    esigp    degsig1  VSS      rsil w=1u l=9.6u b=0      ; 75 ohm unit
XRDS2    degsig1  degsig2  VSS      rsil w=1u l=9.6u b=0
XRDS3    degsig2  degsig3  VSS      rsil w=1u l=9.6u b=0
XRDS4    degsig3  esign    VSS      rsil w=1u l=9.6u b=0
XRDR1    erefn    degref1  VSS      rsil w=1u l=9.6u b=0      ; 75 ohm unit
XRDR2    degref1  degref2  VSS      rsil w=1u l=9.6u b=0
XRDR3    degref2  degref3  VSS      rsil w=1u l=9.6u b=0
XRDR4    degref3  erefp    VSS      rsil w=1u l=9.6u b=0

* ---------------------------------------------------------------- input sinks
* The INP sink runs at Vce near 0.25 V at slow. Its first emitter is named
* ntail so that its current can be read across the 505 ohm resistor.
XQTSP1   esigp    VBQ      ntail    VSS      npn13G2 Nx=1 selft=0     ; sink unit, 100 uA
XRTSP1   ntail    VSS      VSS      rppd w=1u l=1.7u b=0      ; 505 ohm, 50 mV
XQTSP2   esigp    VBQ      etsp2    VSS      npn13G2 Nx=1 selft=0
XRTSP2   etsp2    VSS      VSS      rppd w=1u l=1.7u b=0
XQTSP3   esigp    VBQ      etsp3    VSS      npn13G2 Nx=1 selft=0
XRTSP3   etsp3    VSS      VSS      rppd w=1u l=1.7u b=0
XQTSP4   esigp    VBQ      etsp4    VSS      npn13G2 Nx=1 selft=0
XRTSP4   etsp4    VSS      VSS      rppd w=1u l=1.7u b=0
XQTSN1   esign    VBQ      etsn1    VSS      npn13G2 Nx=1 selft=0     ; sink unit, 100 uA
XRTSN1   etsn1    VSS      VSS      rppd w=1u l=1.7u b=0      ; 505 ohm, 50 mV
XQTSN2   esign    VBQ      etsn2    VSS      npn13G2 Nx=1 selft=0
XRTSN2   etsn2    VSS      VSS      rppd w=1u l=1.7u b=0
XQTSN3   esign    VBQ      etsn3    VSS      npn13G2 Nx=1 selft=0
XRTSN3   etsn3    VSS      VSS      rppd w=1u l=1.7u b=0
XQTSN4   esign    VBQ      etsn4    VSS      npn13G2 Nx=1 selft=0
XRTSN4   etsn4    VSS      VSS      rppd w=1u l=1.7u b=0
XQTRN1   erefn    VBQ      etrn1    VSS      npn13G2 Nx=1 selft=0     ; sink unit, 100 uA
XRTRN1   etrn1    VSS      VSS      rppd w=1u l=1.7u b=0      ; 505 ohm, 50 mV
XQTRN2   erefn    VBQ      etrn2    VSS      npn13G2 Nx=1 selft=0
XRTRN2   etrn2    VSS      VSS      rppd w=1u l=1.7u b=0
XQTRN3   erefn    VBQ      etrn3    VSS      npn13G2 Nx=1 selft=0
XRTRN3   etrn3    VSS      VSS      rppd w=1u l=1.7u b=0
XQTRN4   erefn    VBQ      etrn4    VSS      npn13G2 Nx=1 selft=0
XRTRN4   etrn4    VSS      VSS      rppd w=1u l=1.7u b=0
XQTRP1   erefp    VBQ      etrp1    VSS      npn13G2 Nx=1 selft=0     ; sink unit, 100 uA
XRTRP1   etrp1    VSS      VSS      rppd w=1u l=1.7u b=0      ; 505 ohm, 50 mV
XQTRP2   erefp    VBQ      etrp2    VSS      npn13G2 Nx=1 selft=0
XRTRP2   etrp2    VSS      VSS      rppd w=1u l=1.7u b=0
XQTRP3   erefp    VBQ      etrp3    VSS      npn13G2 Nx=1 selft=0
XRTRP3   etrp3    VSS      VSS      rppd w=1u l=1.7u b=0
XQTRP4   erefp    VBQ      etrp4    VSS      npn13G2 Nx=1 selft=0
XRTRP4   etrp4    VSS      VSS      rppd w=1u l=1.7u b=0

* ---------------------------------------------------------------- cascodes
* The cascodes hold both pairs' collectors at vcas - Vbe, whatever the
* summing nodes do in overload, so the pairs stay out of saturation.
XQCA     suma     vcas     cola     VSS      npn13G2 Nx=4 selft=0     ; 0.8 mA, 0.2 mA per unit
XQCB     sumb     vcas     colb     VSS      npn13G2 Nx=4 selft=0

* ---------------------------------------------------------------- cascode bias
* vcas sits one diode and 0.25 V below VCC, so the pair collectors follow
* the input common mode (VCC - 0.1 V - 2 Vbe) and keep a forward Vbc under
* 0.4 V at +3 dBFS. vtop biases the transimpedance cascodes.
XRBT     VCC      vtop     VSS      rppd w=2u l=3.65u b=0     ; 500 ohm, 50 mV
XDBA     vtop     vtop     vdio     VSS      npn13G2 Nx=1 selft=0
XRBX     vdio     vcas     VSS      rppd w=1u l=7.6u b=0      ; 2 kohm, 0.2 V
XDBB     vcas     vcas     vbd1     VSS      npn13G2 Nx=1 selft=0     ; sink Vce 0.6 to 1.4 V
XRBD     vbd1     vbd2     VSS      rppd w=1u l=15.5u b=0     ; 4 kohm, 0.4 V
XQBS     vbd2     VBQ      ebs      VSS      npn13G2 Nx=1 selft=0     ; sink unit, 100 uA
XRBS     ebs      VSS      VSS      rppd w=1u l=1.7u b=0      ; 505 ohm, 50 mV

* ---------------------------------------------------------------- summing loads
* Four strings of four 1.22 kohm units a side. Each instance takes its own
* mismatch draw, so the load error falls with the count.
XRLA11   VCC      loada11  VSS      rppd w=1u l=4.52u b=0   ; 1.22 kohm unit, 1.22 kohm a side
XRLA12   loada11  loada12  VSS      rppd w=1u l=4.52u b=0
XRLA13   loada12  loada13  VSS      rppd w=1u l=4.52u b=0
XRLA14   loada13  suma     VSS      rppd w=1u l=4.52u b=0
XRLA21   VCC      loada21  VSS      rppd w=1u l=4.52u b=0
XRLA22   loada21  loada22  VSS      rppd w=1u l=4.52u b=0
XRLA23   loada22  loada23  VSS      rppd w=1u l=4.52u b=0
XRLA24   loada23  suma     VSS      rppd w=1u l=4.52u b=0
XRLA31   VCC      loada31  VSS      rppd w=1u l=4.52u b=0
XRLA32   loada31  loada32  VSS      rppd w=1u l=4.52u b=0
XRLA33   loada32  loada33  VSS      rppd w=1u l=4.52u b=0
XRLA34   loada33  suma     VSS      rppd w=1u l=4.52u b=0
XRLA41   VCC      loada41  VSS      rppd w=1u l=4.52u b=0
XRLA42   loada41  loada42  VSS      rppd w=1u l=4.52u b=0
XRLA43   loada42  loada43  VSS      rppd w=1u l=4.52u b=0
XRLA44   loada43  suma     VSS      rppd w=1u l=4.52u b=0
XRLB11   VCC      loadb11  VSS      rppd w=1u l=4.52u b=0   ; 1.22 kohm unit, 1.22 kohm a side
XRLB12   loadb11  loadb12  VSS      rppd w=1u l=4.52u b=0
XRLB13   loadb12  loadb13  VSS      rppd w=1u l=4.52u b=0
XRLB14   loadb13  sumb     VSS      rppd w=1u l=4.52u b=0
XRLB21   VCC      loadb21  VSS      rppd w=1u l=4.52u b=0
XRLB22   loadb21  loadb22  VSS      rppd w=1u l=4.52u b=0
XRLB23   loadb22  loadb23  VSS      rppd w=1u l=4.52u b=0
XRLB24   loadb23  sumb     VSS      rppd w=1u l=4.52u b=0
XRLB31   VCC      loadb31  VSS      rppd w=1u l=4.52u b=0
XRLB32   loadb31  loadb32  VSS      rppd w=1u l=4.52u b=0
XRLB33   loadb32  loadb33  VSS      rppd w=1u l=4.52u b=0
XRLB34   loadb33  sumb     VSS      rppd w=1u l=4.52u b=0
XRLB41   VCC      loadb41  VSS      rppd w=1u l=4.52u b=0
XRLB42   loadb41  loadb42  VSS      rppd w=1u l=4.52u b=0
XRLB43   loadb42  loadb43  VSS      rppd w=1u l=4.52u b=0
XRLB44   loadb43  sumb     VSS      rppd w=1u l=4.52u b=0

* ---------------------------------------------------------------- summing clamp
* Past about 50 mV of overdrive the feedback returns only its swing over Rf,
* so the diodes take the rest of the pair current and hold the summing nodes
* within one Vbe of each other. Nx=1 keeps their zero-bias capacitance off
* the summing nodes.
XDKA     suma     suma     sumb     VSS      npn13G2 Nx=1 selft=0
XDKB     sumb     sumb     suma     VSS      npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- transimpedance pair
* The cascodes hold the pair collectors one Vbe below vtop, so a rising
* summing node cannot saturate them. XRCC lowers the output high level
* for the latch's data pair.
XRCC     VCC      tiatop   VSS      rppd w=4u l=0.8u b=0      ; 67 ohm, 80 mV
XRCA     tiatop   tiap     VSS      rppd w=2u l=1.6u b=0      ; 240 ohm, cascode Vbc under 0.4 V
XRCB     tiatop   tian     VSS      rppd w=2u l=1.6u b=0
XQKA     tiap     vtop     tiapd    VSS      npn13G2 Nx=8 selft=0  ; 0.15 mA per unit when on
XQKB     tian     vtop     tiand    VSS      npn13G2 Nx=8 selft=0
XQTA1    tiapd    suma     etia     VSS      npn13G2 Nx=1 selft=0     ; two per side, 0.3 mA each
XQTA2    tiapd    suma     etia     VSS      npn13G2 Nx=1 selft=0
XQTB1    tiand    sumb     etia     VSS      npn13G2 Nx=1 selft=0
XQTB2    tiand    sumb     etia     VSS      npn13G2 Nx=1 selft=0
XRTS     etia     tias     VSS      rppd w=2u l=4.12u b=0     ; 560 ohm, sink Vce 0.4 to 1.45 V
XQTT1    tias     VBQ      ett1     VSS      npn13G2 Nx=4 selft=0  ; 4 sink units, 400 uA
XRTT1    ett1     VSS      VSS      rppd w=4u l=1.7u b=0  ; 126 ohm, 50 mV
XQTT5    tias     VBQ      ett5     VSS      npn13G2 Nx=4 selft=0
XRTT5    ett5     VSS      VSS      rppd w=4u l=1.7u b=0
XQTT9    tias     VBQ      ett9     VSS      npn13G2 Nx=4 selft=0
XRTT9    ett9     VSS      VSS      rppd w=4u l=1.7u b=0

* ---------------------------------------------------------------- feedback followers
XQFP     VCC      tiap     OUTP     VSS      npn13G2 Nx=1 selft=0
XQFN     VCC      tian     OUTN     VSS      npn13G2 Nx=1 selft=0
XRFA1    RFP      fba1     VSS      rppd w=1u l=2.07u b=0     ; 600 ohm unit, Rf 2.4 kohm
XRFA2    fba1     fba2     VSS      rppd w=1u l=2.07u b=0
XRFA3    fba2     fba3     VSS      rppd w=1u l=2.07u b=0
XRFA4    fba3     suma     VSS      rppd w=1u l=2.07u b=0
XRFB1    RFN      fbb1     VSS      rppd w=1u l=2.07u b=0
XRFB2    fbb1     fbb2     VSS      rppd w=1u l=2.07u b=0
XRFB3    fbb2     fbb3     VSS      rppd w=1u l=2.07u b=0
XRFB4    fbb3     sumb     VSS      rppd w=1u l=2.07u b=0
XDSP     OUTP     OUTP     folpd    VSS      npn13G2 Nx=2 selft=0
XDSN     OUTN     OUTN     folnd    VSS      npn13G2 Nx=2 selft=0
XRSP     folpd    folp     VSS      rppd w=1u l=5.22u b=0     ; 1.4 kohm, sink Vce 0.3 to 1.3 V
XRSN     folnd    foln     VSS      rppd w=1u l=5.22u b=0
XQSKP1   folp     VBQ      efp1     VSS      npn13G2 Nx=4 selft=0  ; 4 sink units, 400 uA
XRSKP1   efp1     VSS      VSS      rppd w=4u l=1.7u b=0  ; 126 ohm, 50 mV
XQSKN1   foln     VBQ      efn1     VSS      npn13G2 Nx=4 selft=0  ; 4 sink units, 400 uA
XRSKN1   efn1     VSS      VSS      rppd w=4u l=1.7u b=0  ; 126 ohm, 50 mV

.ends preamp
