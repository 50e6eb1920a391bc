* ----------------------------------------------------------------------
* preamp.sp    Cherry Hooper preamp with signal and reference pairs
* ----------------------------------------------------------------------

.subckt preamp INP INN REFP REFN OUTP OUTN RFP RFN SVO SVI VBQ VCC VSS

* Every npn13G2 runs without self-heating (selft=0). The largest dissipation
* is about 1 mW a device (the level-1 followers, about 1.5 K of rise), while
* the kit's thermal node returns NaN at the first Newton step and in
* switched-off devices, which sends every operating point into gmin
* stepping and stalls transients.

* ---------------------------------------------------------------- signal pair
* Eight separate instances a side average the kit's per-instance Vbe
* mismatch. 50 uA a unit is the lowest density the headroom plan allows.
XQSP1    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0     ; 50 uA per unit
XQSP2    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP3    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP4    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP5    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP6    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP7    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSP8    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0
XQSN1    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN2    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN3    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN4    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN5    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN6    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN7    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0
XQSN8    colb     INN      esign    VSS      npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- reference pair
* REFN steers into the INP side, so the summed currents balance where
* V(INP) - V(INN) = V(REFP) - V(REFN).
XQRN1    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN2    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN3    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN4    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN5    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN6    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN7    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRN8    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XQRP1    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP2    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP3    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP4    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP5    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP6    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP7    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0
XQRP8    colb     REFP     erefp    VSS      npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- degeneration
* Split tails put no DC current through these 300 ohm strings. Eight wide
* units a string bring the pair-to-pair resistance error, which moves the
* outer thresholds, to about 0.6%.
XRDS1    esigp    degsig1  VSS      rsil w=2u l=9.48u b=0     ; 37.5 ohm unit
XRDS2    degsig1  degsig2  VSS      rsil w=2u l=9.48u b=0
XRDS3    degsig2  degsig3  VSS      rsil w=2u l=9.48u b=0
XRDS4    degsig3  degsig4  VSS      rsil w=2u l=9.48u b=0
XRDS5    degsig4  degsig5  VSS      rsil w=2u l=9.48u b=0
XRDS6    degsig5  degsig6  VSS      rsil w=2u l=9.48u b=0
XRDS7    degsig6  degsig7  VSS      rsil w=2u l=9.48u b=0
XRDS8    degsig7  esign    VSS      rsil w=2u l=9.48u b=0
XRDR1    erefn    degref1  VSS      rsil w=2u l=9.48u b=0     ; 37.5 ohm unit
XRDR2    degref1  degref2  VSS      rsil w=2u l=9.48u b=0
XRDR3    degref2  degref3  VSS      rsil w=2u l=9.48u b=0
XRDR4    degref3  degref4  VSS      rsil w=2u l=9.48u b=0
XRDR5    degref4  degref5  VSS      rsil w=2u l=9.48u b=0
XRDR6    degref5  degref6  VSS      rsil w=2u l=9.48u b=0
XRDR7    degref6  degref7  VSS      rsil w=2u l=9.48u b=0
XRDR8    degref7  erefp    VSS      rsil w=2u l=9.48u b=0

* ---------------------------------------------------------------- input sinks
* Eight 50 uA units a side halve the current error of four 100 uA units.
* At half the bias unit's density each Vbe sits VT ln 2 lower, which adds
* a PTAT part to the emitter drop (68 mV at tt). A quarter of each emitter
* resistor is rsil, whose 3100 ppm/K cancels it, so the pair currents at
* 85 C stay those of the bias unit and the overloaded summing nodes keep
* the cascodes under 0.4 V forward Vbc. The INP sink's first emitter is
* named ntail for the headroom testbench.
XQTSP1   esigp    VBQ      ntail    VSS      npn13G2 Nx=1 selft=0     ; sink unit, 50 uA
XRTSP1   ntail    stsp1    VSS      rppd w=1u l=3.66u b=0     ; 1.02 kohm
XRTSP1S  stsp1    VSS      VSS      rsil w=1u l=49.9u b=0     ; 355 ohm, 68 mV in all
XQTSP2   esigp    VBQ      etsp2    VSS      npn13G2 Nx=1 selft=0
XRTSP2   etsp2    stsp2    VSS      rppd w=1u l=3.66u b=0
XRTSP2S  stsp2    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSP3   esigp    VBQ      etsp3    VSS      npn13G2 Nx=1 selft=0
XRTSP3   etsp3    stsp3    VSS      rppd w=1u l=3.66u b=0
XRTSP3S  stsp3    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSP4   esigp    VBQ      etsp4    VSS      npn13G2 Nx=1 selft=0
XRTSP4   etsp4    stsp4    VSS      rppd w=1u l=3.66u b=0
XRTSP4S  stsp4    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSP5   esigp    VBQ      etsp5    VSS      npn13G2 Nx=1 selft=0
XRTSP5   etsp5    stsp5    VSS      rppd w=1u l=3.66u b=0
XRTSP5S  stsp5    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSP6   esigp    VBQ      etsp6    VSS      npn13G2 Nx=1 selft=0
XRTSP6   etsp6    stsp6    VSS      rppd w=1u l=3.66u b=0
XRTSP6S  stsp6    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSP7   esigp    VBQ      etsp7    VSS      npn13G2 Nx=1 selft=0
XRTSP7   etsp7    stsp7    VSS      rppd w=1u l=3.66u b=0
XRTSP7S  stsp7    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSP8   esigp    VBQ      etsp8    VSS      npn13G2 Nx=1 selft=0
XRTSP8   etsp8    stsp8    VSS      rppd w=1u l=3.66u b=0
XRTSP8S  stsp8    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSN1   esign    VBQ      etsn1    VSS      npn13G2 Nx=1 selft=0     ; sink unit, 50 uA
XRTSN1   etsn1    stsn1    VSS      rppd w=1u l=3.66u b=0     ; 1.02 kohm
XRTSN1S  stsn1    VSS      VSS      rsil w=1u l=49.9u b=0     ; 355 ohm, 68 mV in all
XQTSN2   esign    VBQ      etsn2    VSS      npn13G2 Nx=1 selft=0
XRTSN2   etsn2    stsn2    VSS      rppd w=1u l=3.66u b=0
XRTSN2S  stsn2    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSN3   esign    VBQ      etsn3    VSS      npn13G2 Nx=1 selft=0
XRTSN3   etsn3    stsn3    VSS      rppd w=1u l=3.66u b=0
XRTSN3S  stsn3    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSN4   esign    VBQ      etsn4    VSS      npn13G2 Nx=1 selft=0
XRTSN4   etsn4    stsn4    VSS      rppd w=1u l=3.66u b=0
XRTSN4S  stsn4    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSN5   esign    VBQ      etsn5    VSS      npn13G2 Nx=1 selft=0
XRTSN5   etsn5    stsn5    VSS      rppd w=1u l=3.66u b=0
XRTSN5S  stsn5    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSN6   esign    VBQ      etsn6    VSS      npn13G2 Nx=1 selft=0
XRTSN6   etsn6    stsn6    VSS      rppd w=1u l=3.66u b=0
XRTSN6S  stsn6    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSN7   esign    VBQ      etsn7    VSS      npn13G2 Nx=1 selft=0
XRTSN7   etsn7    stsn7    VSS      rppd w=1u l=3.66u b=0
XRTSN7S  stsn7    VSS      VSS      rsil w=1u l=49.9u b=0
XQTSN8   esign    VBQ      etsn8    VSS      npn13G2 Nx=1 selft=0
XRTSN8   etsn8    stsn8    VSS      rppd w=1u l=3.66u b=0
XRTSN8S  stsn8    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRN1   erefn    VBQ      etrn1    VSS      npn13G2 Nx=1 selft=0     ; sink unit, 50 uA
XRTRN1   etrn1    strn1    VSS      rppd w=1u l=3.66u b=0     ; 1.02 kohm
XRTRN1S  strn1    VSS      VSS      rsil w=1u l=49.9u b=0     ; 355 ohm, 68 mV in all
XQTRN2   erefn    VBQ      etrn2    VSS      npn13G2 Nx=1 selft=0
XRTRN2   etrn2    strn2    VSS      rppd w=1u l=3.66u b=0
XRTRN2S  strn2    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRN3   erefn    VBQ      etrn3    VSS      npn13G2 Nx=1 selft=0
XRTRN3   etrn3    strn3    VSS      rppd w=1u l=3.66u b=0
XRTRN3S  strn3    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRN4   erefn    VBQ      etrn4    VSS      npn13G2 Nx=1 selft=0
XRTRN4   etrn4    strn4    VSS      rppd w=1u l=3.66u b=0
XRTRN4S  strn4    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRN5   erefn    VBQ      etrn5    VSS      npn13G2 Nx=1 selft=0
XRTRN5   etrn5    strn5    VSS      rppd w=1u l=3.66u b=0
XRTRN5S  strn5    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRN6   erefn    VBQ      etrn6    VSS      npn13G2 Nx=1 selft=0
XRTRN6   etrn6    strn6    VSS      rppd w=1u l=3.66u b=0
XRTRN6S  strn6    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRN7   erefn    VBQ      etrn7    VSS      npn13G2 Nx=1 selft=0
XRTRN7   etrn7    strn7    VSS      rppd w=1u l=3.66u b=0
XRTRN7S  strn7    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRN8   erefn    VBQ      etrn8    VSS      npn13G2 Nx=1 selft=0
XRTRN8   etrn8    strn8    VSS      rppd w=1u l=3.66u b=0
XRTRN8S  strn8    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRP1   erefp    VBQ      etrp1    VSS      npn13G2 Nx=1 selft=0     ; sink unit, 50 uA
XRTRP1   etrp1    strp1    VSS      rppd w=1u l=3.66u b=0     ; 1.02 kohm
XRTRP1S  strp1    VSS      VSS      rsil w=1u l=49.9u b=0     ; 355 ohm, 68 mV in all
XQTRP2   erefp    VBQ      etrp2    VSS      npn13G2 Nx=1 selft=0
XRTRP2   etrp2    strp2    VSS      rppd w=1u l=3.66u b=0
XRTRP2S  strp2    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRP3   erefp    VBQ      etrp3    VSS      npn13G2 Nx=1 selft=0
XRTRP3   etrp3    strp3    VSS      rppd w=1u l=3.66u b=0
XRTRP3S  strp3    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRP4   erefp    VBQ      etrp4    VSS      npn13G2 Nx=1 selft=0
XRTRP4   etrp4    strp4    VSS      rppd w=1u l=3.66u b=0
XRTRP4S  strp4    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRP5   erefp    VBQ      etrp5    VSS      npn13G2 Nx=1 selft=0
XRTRP5   etrp5    strp5    VSS      rppd w=1u l=3.66u b=0
XRTRP5S  strp5    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRP6   erefp    VBQ      etrp6    VSS      npn13G2 Nx=1 selft=0
XRTRP6   etrp6    strp6    VSS      rppd w=1u l=3.66u b=0
XRTRP6S  strp6    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRP7   erefp    VBQ      etrp7    VSS      npn13G2 Nx=1 selft=0
XRTRP7   etrp7    strp7    VSS      rppd w=1u l=3.66u b=0
XRTRP7S  strp7    VSS      VSS      rsil w=1u l=49.9u b=0
XQTRP8   erefp    VBQ      etrp8    VSS      npn13G2 Nx=1 selft=0
XRTRP8   etrp8    strp8    VSS      rppd w=1u l=3.66u b=0
XRTRP8S  strp8    VSS      VSS      rsil w=1u l=49.9u b=0

* ---------------------------------------------------------------- cascodes
* The cascodes hold both pairs' collectors at vcas - Vbe, whatever the
* summing nodes do in overload, so the pairs stay out of saturation. The
* forward Vbc of a pair and of its cascode add up to the input level less
* the low summing node plus one cascode Vbe, which must stay under 0.8 V.
* Nx=6 takes about 15 mV off that Vbe at the 1.5 mA of full overload.
XQCA     suma     vcas     cola     VSS      npn13G2 Nx=6 selft=0     ; 0.8 mA, 0.13 mA per unit
XQCB     sumb     vcas     colb     VSS      npn13G2 Nx=6 selft=0

* ---------------------------------------------------------------- cascode bias
* vcas sits one diode and 0.26 V below VCC, so the pair collectors follow
* the input common mode (VCC - 0.1 V - 2 Vbe) and keep a forward Vbc under
* 0.4 V at +3 dBFS. vtop biases the transimpedance cascodes.
XRBT     VCC      vtop     VSS      rppd w=2u l=3.65u b=0     ; 500 ohm, 50 mV
XDBA     vtop     vtop     vdio     VSS      npn13G2 Nx=1 selft=0
XRBX     vdio     vcas     VSS      rppd w=1u l=7.91u b=0     ; 2.1 kohm, 0.21 V
XDBB     vcas     vcas     vbd1     VSS      npn13G2 Nx=1 selft=0     ; sink Vce 0.6 to 1.4 V
XRBD     vbd1     vbd2     VSS      rppd w=1u l=15.5u b=0     ; 4 kohm, 0.4 V
XQBS     vbd2     VBQ      ebs      VSS      npn13G2 Nx=1 selft=0     ; sink unit, 100 uA
XRBS     ebs      VSS      VSS      rppd w=1u l=1.7u b=0      ; 505 ohm, 50 mV

* ---------------------------------------------------------------- summing loads
* Four strings of four 1.2 kohm units a side. Each instance takes its own
* mismatch draw, so the load error falls with the count. At 1.2 kohm the
* summing nodes sit high enough that the cascodes stay under 0.4 V forward
* Vbc at the +3 dBFS peaks of a 1 GHz sine at slow, and low enough that the
* transimpedance pair does too at fast and -40 C.
XRLA11   VCC      loada11  VSS      rppd w=1u l=4.37u b=0   ; 1.2 kohm unit, 1.2 kohm a side
XRLA12   loada11  loada12  VSS      rppd w=1u l=4.37u b=0
XRLA13   loada12  loada13  VSS      rppd w=1u l=4.37u b=0
XRLA14   loada13  suma     VSS      rppd w=1u l=4.37u b=0
XRLA21   VCC      loada21  VSS      rppd w=1u l=4.37u b=0
XRLA22   loada21  loada22  VSS      rppd w=1u l=4.37u b=0
XRLA23   loada22  loada23  VSS      rppd w=1u l=4.37u b=0
XRLA24   loada23  suma     VSS      rppd w=1u l=4.37u b=0
XRLA31   VCC      loada31  VSS      rppd w=1u l=4.37u b=0
XRLA32   loada31  loada32  VSS      rppd w=1u l=4.37u b=0
XRLA33   loada32  loada33  VSS      rppd w=1u l=4.37u b=0
XRLA34   loada33  suma     VSS      rppd w=1u l=4.37u b=0
XRLA41   VCC      loada41  VSS      rppd w=1u l=4.37u b=0
XRLA42   loada41  loada42  VSS      rppd w=1u l=4.37u b=0
XRLA43   loada42  loada43  VSS      rppd w=1u l=4.37u b=0
XRLA44   loada43  suma     VSS      rppd w=1u l=4.37u b=0
XRLB11   VCC      loadb11  VSS      rppd w=1u l=4.37u b=0   ; 1.2 kohm unit, 1.2 kohm a side
XRLB12   loadb11  loadb12  VSS      rppd w=1u l=4.37u b=0
XRLB13   loadb12  loadb13  VSS      rppd w=1u l=4.37u b=0
XRLB14   loadb13  sumb     VSS      rppd w=1u l=4.37u b=0
XRLB21   VCC      loadb21  VSS      rppd w=1u l=4.37u b=0
XRLB22   loadb21  loadb22  VSS      rppd w=1u l=4.37u b=0
XRLB23   loadb22  loadb23  VSS      rppd w=1u l=4.37u b=0
XRLB24   loadb23  sumb     VSS      rppd w=1u l=4.37u b=0
XRLB31   VCC      loadb31  VSS      rppd w=1u l=4.37u b=0
XRLB32   loadb31  loadb32  VSS      rppd w=1u l=4.37u b=0
XRLB33   loadb32  loadb33  VSS      rppd w=1u l=4.37u b=0
XRLB34   loadb33  sumb     VSS      rppd w=1u l=4.37u b=0
XRLB41   VCC      loadb41  VSS      rppd w=1u l=4.37u b=0
XRLB42   loadb41  loadb42  VSS      rppd w=1u l=4.37u b=0
XRLB43   loadb42  loadb43  VSS      rppd w=1u l=4.37u b=0
XRLB44   loadb43  sumb     VSS      rppd w=1u l=4.37u b=0

* ---------------------------------------------------------------- summing clamp
* A follower catches each summing node on the way down and a diode into
* catchlo catches it on the way up, so the nodes stay within about 0.15 V of
* balance in overload. At balance every catch keeps about 4 uA, set by the
* diode stack catchhi - catchmid - catchlo, whose middle the servo holds at
* the summing nodes' common mode. That common mode stays put in overload,
* because cola + colb is constant, so the keep-alive follows corners and
* temperature through ratios alone. 4 uA costs about 1 dB of gain.
XQDA     VCC      catchhi  suma     VSS      npn13G2 Nx=1 selft=0
XQDB     VCC      catchhi  sumb     VSS      npn13G2 Nx=1 selft=0
XDUA     suma     suma     catchlo  VSS      npn13G2 Nx=1 selft=0
XDUB     sumb     sumb     catchlo  VSS      npn13G2 Nx=1 selft=0

* common mode, 15 kohm a side
XRMA1    suma     avga1    VSS      rppd w=1u l=14.5u b=0     ; 3.75 kohm unit
XRMA2    avga1    avga2    VSS      rppd w=1u l=14.5u b=0
XRMA3    avga2    avga3    VSS      rppd w=1u l=14.5u b=0
XRMA4    avga3    sumcm    VSS      rppd w=1u l=14.5u b=0
XRMB1    sumb     avgb1    VSS      rppd w=1u l=14.5u b=0
XRMB2    avgb1    avgb2    VSS      rppd w=1u l=14.5u b=0
XRMB3    avgb2    avgb3    VSS      rppd w=1u l=14.5u b=0
XRMB4    avgb3    sumcm    VSS      rppd w=1u l=14.5u b=0

* reference stack, 16 uA at tt in Nx=4 diodes
XRCH1    VCC      hstk1    VSS      rppd w=1u l=13.9u b=0     ; 3.6 kohm unit, 0.28 V in all
XRCH2    hstk1    hstk2    VSS      rppd w=1u l=13.9u b=0
XRCH3    hstk2    hstk3    VSS      rppd w=1u l=13.9u b=0
XRCH4    hstk3    hstk4    VSS      rppd w=1u l=13.9u b=0
XRCH5    hstk4    catchhi  VSS      rppd w=1u l=13.9u b=0
XDCH     catchhi  catchhi  catchmid VSS      npn13G2 Nx=4 selft=0
XDCL     catchmid catchmid catchlo  VSS      npn13G2 Nx=4 selft=0

* servo: catchmid against sumcm, driving the catchlo follower. Its output
* leaves as SVO and comes back as SVI, so that a testbench can open the loop
* as it opens Rf at RFP and RFN. Both pair collectors sit about 0.6 V under
* VCC, which keeps every Vce under 1.5 V and every Vbc reverse, so SVI is
* taken down 0.3 V again by XRSH1-2 to the follower's base.
XQVA     svoa     sumcm    servot   VSS      npn13G2 Nx=1 selft=0     ; 100 uA a side
XQVB     SVO      catchmid servot   VSS      npn13G2 Nx=1 selft=0
XRVA1    VCC      svoa1    VSS      rppd w=1u l=11.2u b=0     ; 3 kohm unit, 0.6 V
XRVA2    svoa1    svoa     VSS      rppd w=1u l=11.2u b=0
XRVB     VCC      SVO      VSS      rppd w=1u l=11.38u b=0    ; 3.05 kohm, balances the pair with XQSH's current
XRVT     servot   servos   VSS      rppd w=1u l=8.34u b=0     ; 2.25 kohm, sink Vce 0.3 to 1.5 V
XQVT1    servos   VBQ      evt1     VSS      npn13G2 Nx=1 selft=0     ; sink unit, 100 uA
XRVT1    evt1     VSS      VSS      rppd w=1u l=1.7u b=0      ; 505 ohm, 50 mV
XQVT2    servos   VBQ      evt2     VSS      npn13G2 Nx=1 selft=0
XRVT2    evt2     VSS      VSS      rppd w=1u l=1.7u b=0

* level shift to the follower
XRSH1    SVI      svi1     VSS      rppd w=1u l=5.48u b=0     ; 1.5 kohm unit, 0.3 V
XRSH2    svi1     railb    VSS      rppd w=1u l=5.48u b=0
XDSH     railb    railb    shd      VSS      npn13G2 Nx=1 selft=0     ; sink Vce 0.3 to 1.5 V
XRSD1    shd      shd1     VSS      rppd w=1u l=11.2u b=0     ; 3 kohm unit, 0.6 V
XRSD2    shd1     shs      VSS      rppd w=1u l=11.2u b=0
XQSH     shs      VBQ      esh      VSS      npn13G2 Nx=1 selft=0     ; sink unit, 100 uA
XRSHE    esh      VSS      VSS      rppd w=1u l=1.7u b=0      ; 505 ohm, 50 mV

* dominant pole of the servo
XCSV     railb    VCC      cap_cmim w=8u l=8u                  ; 100 fF

* catchlo follower, sinking what the up catches inject. Its collector
* diode keeps Vce under 1.5 V at 3.465 V.
XDRC     VCC      VCC      rlc      VSS      npn13G2 Nx=8 selft=0
XQRL     rlc      railb    catchlo  VSS      npn13G2 Nx=4 selft=0
XDRL     catchlo  catchlo  raild    VSS      npn13G2 Nx=6 selft=0     ; sink Vce under 1.5 V
XQRS     raild    VBQ      ers      VSS      npn13G2 Nx=6 selft=0     ; 6 sink units, 600 uA
XRRS     ers      VSS      VSS      rppd w=6u l=1.7u b=0      ; 84 ohm, 50 mV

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
XQTT1    tias     VBQ      ett1     VSS      npn13G2 Nx=4 selft=0     ; 4 sink units, 400 uA
XRTT1    ett1     VSS      VSS      rppd w=4u l=1.7u b=0      ; 126 ohm, 50 mV
XQTT5    tias     VBQ      ett5     VSS      npn13G2 Nx=4 selft=0
XRTT5    ett5     VSS      VSS      rppd w=4u l=1.7u b=0
XQTT9    tias     VBQ      ett9     VSS      npn13G2 Nx=4 selft=0
XRTT9    ett9     VSS      VSS      rppd w=4u l=1.7u b=0

* ---------------------------------------------------------------- feedback followers
XQFP     VCC      tiap     OUTP     VSS      npn13G2 Nx=1 selft=0
XQFN     VCC      tian     OUTN     VSS      npn13G2 Nx=1 selft=0
XRFA1    RFP      fba1     VSS      rppd w=1u l=2.19u b=0     ; 650 ohm unit, Rf 2.6 kohm
XRFA2    fba1     fba2     VSS      rppd w=1u l=2.19u b=0
XRFA3    fba2     fba3     VSS      rppd w=1u l=2.19u b=0
XRFA4    fba3     suma     VSS      rppd w=1u l=2.19u b=0
XRFB1    RFN      fbb1     VSS      rppd w=1u l=2.19u b=0
XRFB2    fbb1     fbb2     VSS      rppd w=1u l=2.19u b=0
XRFB3    fbb2     fbb3     VSS      rppd w=1u l=2.19u b=0
XRFB4    fbb3     sumb     VSS      rppd w=1u l=2.19u b=0
XDSP     OUTP     OUTP     folpd    VSS      npn13G2 Nx=2 selft=0
XDSN     OUTN     OUTN     folnd    VSS      npn13G2 Nx=2 selft=0
XRSP     folpd    folp     VSS      rppd w=1u l=5.22u b=0     ; 1.4 kohm, sink Vce 0.3 to 1.3 V
XRSN     folnd    foln     VSS      rppd w=1u l=5.22u b=0
XQSKP1   folp     VBQ      efp1     VSS      npn13G2 Nx=4 selft=0     ; 4 sink units, 400 uA
XRSKP1   efp1     VSS      VSS      rppd w=4u l=1.7u b=0  ; 126 ohm, 50 mV
XQSKN1   foln     VBQ      efn1     VSS      npn13G2 Nx=4 selft=0     ; 4 sink units, 400 uA
XRSKN1   efn1     VSS      VSS      rppd w=4u l=1.7u b=0  ; 126 ohm, 50 mV

.ends preamp
