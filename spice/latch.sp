* ----------------------------------------------------------------------
* latch.sp    ECL master-slave latch with level-shift followers
* ----------------------------------------------------------------------

.subckt latch INP INN CKP CKN OUTP OUTN VBS VCC VSS

* A diode under each load keeps every data and hold transistor near one Vbe
* of Vce, well inside 1.5 V at 3.465 V and -40 C.

* Every npn13G2 runs without self-heating (selft=0). The largest dissipation
* is about 1 mW a device (the level-1 followers, about 1.5 K of rise), while
* the kit's thermal node returns NaN at the first Newton step and in
* switched-off devices, which sends every operating point into gmin
* stepping and stalls transients.

* ---------------------------------------------------------------- master
XRMT     VCC      mtop     VSS      rppd w=1u l=0.5u b=0      ; 200 ohm, sets the high level near VCC - 1 V
XRMP     mtop     mp       VSS      rppd w=1u l=1.67u b=0     ; 500 ohm, 0.3 V swing
XRMN     mtop     mn       VSS      rppd w=1u l=1.67u b=0
XDMP     mp       mp       mpd      VSS      npn13G2 Nx=4 selft=0     ; data pair Vbc under 0.4 V
XDMN     mn       mn       mnd      VSS      npn13G2 Nx=4 selft=0
* The data pair takes over the tail at the rising clock edge while the tail
* node recovers from the clock crossing. Its recharge current pulls the
* on-side load about 0.1 V under its low level for some 15 ps, which took
* the data pair to 0.47 V forward Vbc at slow. The capacitors filter that
* dip, and the Nx=4 diodes lift the collectors by VT ln 2. The capacitor
* bottom plates sit on VCC, so their parasitic loads the supply.
XCMP     mp       VCC      cap_cmim w=3.6u l=3.6u          ; 20 fF
XCMN     mn       VCC      cap_cmim w=3.6u l=3.6u
XQM1     mnd      INP      mdata    VSS      npn13G2 Nx=1 selft=0
XQM2     mpd      INN      mdata    VSS      npn13G2 Nx=1 selft=0
XQM3     mnd      fmp      mhold    VSS      npn13G2 Nx=1 selft=0
XQM4     mpd      fmn      mhold    VSS      npn13G2 Nx=1 selft=0
XQM5     mdata    CKP      mtail    VSS      npn13G2 Nx=1 selft=0
XQM6     mhold    CKN      mtail    VSS      npn13G2 Nx=1 selft=0
* Keep-alive between the two emitter nodes. The pair that the clock turns
* off takes VT ln(Ion/Ik) across it from the tail, 6 to 28 uA over the
* corners, so none of its transistors drops under 0.3 V of Vbe at an
* operating point. It needs no sink of its own and no headroom.
XRKM     mdata    mhold    VSS      rppd w=0.5u l=9.5u b=0    ; 5 kohm
XQTM1    mtail    VBS      etm1     VSS      npn13G2 Nx=3 selft=0  ; 3 sink units, 300 uA
XRTM1    etm1     VSS      VSS      rppd w=3u l=1.7u b=0  ; 168 ohm, 50 mV
XQTM4    mtail    VBS      etm4     VSS      npn13G2 Nx=3 selft=0
XRTM4    etm4     VSS      VSS      rppd w=3u l=1.7u b=0

* ---------------------------------------------------------------- master followers
XQFMP    VCC      mp       fmp      VSS      npn13G2 Nx=1 selft=0
XQFMN    VCC      mn       fmn      VSS      npn13G2 Nx=1 selft=0
* A diode and rppd take the follower level down to the sinks. The diode
* tracks the follower above it, and rppd spreads far less than rsil.
XDSMP    fmp      fmp      fmpd     VSS      npn13G2 Nx=1 selft=0
XDSMN    fmn      fmn      fmnd     VSS      npn13G2 Nx=1 selft=0
XRSMP    fmpd     fmps     VSS      rppd w=1u l=5.4u b=0      ; 1.47 kohm, sink Vce 0.3 to 1.2 V
XRSMN    fmnd     fmns     VSS      rppd w=1u l=5.4u b=0
XQFMP1   fmps     VBS      efmp1    VSS      npn13G2 Nx=3 selft=0  ; 3 sink units, 300 uA
XRFMP1   efmp1    VSS      VSS      rppd w=3u l=1.7u b=0  ; 168 ohm, 50 mV
XQFMN1   fmns     VBS      efmn1    VSS      npn13G2 Nx=3 selft=0  ; 3 sink units, 300 uA
XRFMN1   efmn1    VSS      VSS      rppd w=3u l=1.7u b=0  ; 168 ohm, 50 mV

* ---------------------------------------------------------------- slave
XRST     VCC      stop     VSS      rppd w=1u l=0.5u b=0      ; 200 ohm, sets the high level near VCC - 1 V
XRSP     stop     sp       VSS      rppd w=1u l=1.67u b=0     ; 500 ohm, 0.3 V swing
XRSN     stop     sn       VSS      rppd w=1u l=1.67u b=0
XDSP     sp       sp       spd      VSS      npn13G2 Nx=4 selft=0     ; data pair Vbc under 0.4 V
XDSN     sn       sn       snd      VSS      npn13G2 Nx=4 selft=0
* No filter capacitors on the slave loads. With the keep-alive its data pair
* stays under 0.4 V of forward Vbc without them, and 20 fF a side cost some
* 45 ps of regeneration at ss, 3.135 V and 85 C.
XQS1     snd      fmp      sdata    VSS      npn13G2 Nx=1 selft=0
XQS2     spd      fmn      sdata    VSS      npn13G2 Nx=1 selft=0
XQS3     snd      OUTP     shold    VSS      npn13G2 Nx=1 selft=0
XQS4     spd      OUTN     shold    VSS      npn13G2 Nx=1 selft=0
XQS5     sdata    CKN      stail    VSS      npn13G2 Nx=1 selft=0
XQS6     shold    CKP      stail    VSS      npn13G2 Nx=1 selft=0
XRKS     sdata    shold    VSS      rppd w=0.5u l=9.5u b=0    ; 5 kohm keep-alive
XQTS1    stail    VBS      ets1     VSS      npn13G2 Nx=3 selft=0  ; 3 sink units, 300 uA
XRTS1    ets1     VSS      VSS      rppd w=3u l=1.7u b=0  ; 168 ohm, 50 mV
XQTS4    stail    VBS      ets4     VSS      npn13G2 Nx=3 selft=0
XRTS4    ets4     VSS      VSS      rppd w=3u l=1.7u b=0

* ---------------------------------------------------------------- output followers
XQFSP    VCC      sp       OUTP     VSS      npn13G2 Nx=1 selft=0
XQFSN    VCC      sn       OUTN     VSS      npn13G2 Nx=1 selft=0
XDSSP    OUTP     OUTP     outpd    VSS      npn13G2 Nx=2 selft=0
XDSSN    OUTN     OUTN     outnd    VSS      npn13G2 Nx=2 selft=0
XRSSP    outpd    outps    VSS      rppd w=1u l=4.24u b=0     ; 1.15 kohm, sink Vce 0.33 to 1.36 V
XRSSN    outnd    outns    VSS      rppd w=1u l=4.24u b=0
XQFSP1   outps    VBS      efsp1    VSS      npn13G2 Nx=2 selft=0  ; 2 sink units, 200 uA
XRFSP1   efsp1    VSS      VSS      rppd w=2u l=1.7u b=0  ; 252 ohm, 50 mV
XQFSP3   outps    VBS      efsp3    VSS      npn13G2 Nx=2 selft=0
XRFSP3   efsp3    VSS      VSS      rppd w=2u l=1.7u b=0
XQFSN1   outns    VBS      efsn1    VSS      npn13G2 Nx=2 selft=0  ; 2 sink units, 200 uA
XRFSN1   efsn1    VSS      VSS      rppd w=2u l=1.7u b=0  ; 252 ohm, 50 mV
XQFSN3   outns    VBS      efsn3    VSS      npn13G2 Nx=2 selft=0
XRFSN3   efsn3    VSS      VSS      rppd w=2u l=1.7u b=0

.ends latch
