* ----------------------------------------------------------------------
* preamp.sp    Cherry Hooper preamp with signal and reference pairs
* ----------------------------------------------------------------------

.subckt preamp INP INN REFP REFN OUTP OUTN RFP RFN VBQ VCC VSS

* ---------------------------------------------------------------- collector diodes
* The diodes drop the pair collectors one Vbe below the summing nodes, so
* the reference pair stays under 1.5 V Vce at 3.465 V and -40 C while the
* summing nodes sit high enough for the transimpedance stage.
XDA      suma     suma     cola     VSS      npn13G2 Nx=2 selft=0     ; 0.8 mA
XDB      sumb     sumb     colb     VSS      npn13G2 Nx=2 selft=0

* The pairs and their load diodes switch fully at full scale, so every
* transistor runs without self-heating (selft=0). The kit's thermal node
* returns NaN in a device that is fully off and stops the transient.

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

* ---------------------------------------------------------------- summing loads
XRLA1    VCC      loada1   VSS      rppd w=1u l=1u b=0        ; 327 ohm unit, 1.3 kohm
XRLA2    loada1   loada2   VSS      rppd w=1u l=1u b=0
XRLA3    loada2   loada3   VSS      rppd w=1u l=1u b=0
XRLA4    loada3   suma     VSS      rppd w=1u l=1u b=0
XRLB1    VCC      loadb1   VSS      rppd w=1u l=1u b=0        ; 327 ohm unit, 1.3 kohm
XRLB2    loadb1   loadb2   VSS      rppd w=1u l=1u b=0
XRLB3    loadb2   loadb3   VSS      rppd w=1u l=1u b=0
XRLB4    loadb3   sumb     VSS      rppd w=1u l=1u b=0

* ---------------------------------------------------------------- transimpedance pair
* A diode under each load keeps the pair Vce near one Vbe rather than two.
XRCA1    VCC      loadp1   VSS      rsil w=1u l=13.3u b=0     ; 100 ohm unit, 400 ohm
XRCA2    loadp1   loadp2   VSS      rsil w=1u l=13.3u b=0
XRCA3    loadp2   loadp3   VSS      rsil w=1u l=13.3u b=0
XRCA4    loadp3   tiap     VSS      rsil w=1u l=13.3u b=0
XRCB1    VCC      loadn1   VSS      rsil w=1u l=13.3u b=0     ; 100 ohm unit, 400 ohm
XRCB2    loadn1   loadn2   VSS      rsil w=1u l=13.3u b=0
XRCB3    loadn2   loadn3   VSS      rsil w=1u l=13.3u b=0
XRCB4    loadn3   tian     VSS      rsil w=1u l=13.3u b=0
XDP      tiap     tiap     tiapd    VSS      npn13G2 Nx=1 selft=0
XDN      tian     tian     tiand    VSS      npn13G2 Nx=1 selft=0
XQTA1    tiapd    suma     etia     VSS      npn13G2 Nx=1 selft=0     ; two per side, 0.3 mA each
XQTA2    tiapd    suma     etia     VSS      npn13G2 Nx=1 selft=0
XQTB1    tiand    sumb     etia     VSS      npn13G2 Nx=1 selft=0
XQTB2    tiand    sumb     etia     VSS      npn13G2 Nx=1 selft=0
XRTS     etia     tias     VSS      rsil w=1u l=86u b=0       ; 600 ohm, Vce protection at 3.465 V and -40 C
XQTT1    tias     VBQ      ett1     VSS      npn13G2 Nx=4 selft=0  ; 4 sink units, 400 uA
XRTT1    ett1     VSS      VSS      rppd w=4u l=1.7u b=0  ; 126 ohm, 50 mV
XQTT5    tias     VBQ      ett5     VSS      npn13G2 Nx=4 selft=0
XRTT5    ett5     VSS      VSS      rppd w=4u l=1.7u b=0
XQTT9    tias     VBQ      ett9     VSS      npn13G2 Nx=4 selft=0
XRTT9    ett9     VSS      VSS      rppd w=4u l=1.7u b=0

* ---------------------------------------------------------------- feedback followers
XQFP     VCC      tiap     OUTP     VSS      npn13G2 Nx=1 selft=0
XQFN     VCC      tian     OUTN     VSS      npn13G2 Nx=1 selft=0
* The feedback strings start at RFP and RFN, which the slice ties to OUTP
* and OUTN, so that a testbench can break the loop at the ports.
XRFA1    RFP      fba1     VSS      rppd w=1u l=1.67u b=0     ; 500 ohm unit, Rf 2 kohm
XRFA2    fba1     fba2     VSS      rppd w=1u l=1.67u b=0
XRFA3    fba2     fba3     VSS      rppd w=1u l=1.67u b=0
XRFA4    fba3     suma     VSS      rppd w=1u l=1.67u b=0
XRFB1    RFN      fbb1     VSS      rppd w=1u l=1.67u b=0
XRFB2    fbb1     fbb2     VSS      rppd w=1u l=1.67u b=0
XRFB3    fbb2     fbb3     VSS      rppd w=1u l=1.67u b=0
XRFB4    fbb3     sumb     VSS      rppd w=1u l=1.67u b=0
XRSP     OUTP     folp     VSS      rsil w=1u l=510u b=0      ; 3.5 kohm, Vce protection
XRSN     OUTN     foln     VSS      rsil w=1u l=510u b=0
XQSKP1   folp     VBQ      efp1     VSS      npn13G2 Nx=4 selft=0  ; 4 sink units, 400 uA
XRSKP1   efp1     VSS      VSS      rppd w=4u l=1.7u b=0  ; 126 ohm, 50 mV
XQSKN1   foln     VBQ      efn1     VSS      npn13G2 Nx=4 selft=0  ; 4 sink units, 400 uA
XRSKN1   efn1     VSS      VSS      rppd w=4u l=1.7u b=0  ; 126 ohm, 50 mV

.ends preamp
