* ----------------------------------------------------------------------
* ladder.sp    rsil reference ladder, seven taps around 0.43 VCC
* ----------------------------------------------------------------------

.subckt ladder TAPM3 TAPM2 TAPM1 TAP0 TAPP1 TAPP2 TAPP3 VCC VSS

* ---------------------------------------------------------------- top
XRT1  VCC top1 VSS    rsil w=4u l=213.7u b=0  ; 1.5 kohm in four
XRT2  top1 top2 VSS   rsil w=4u l=213.7u b=0
XRT3  top2 top3 VSS   rsil w=4u l=213.7u b=0
XRT4  top3 TAPP3 VSS  rsil w=4u l=213.7u b=0

* ---------------------------------------------------------------- taps
* Each step is four 85 ohm units in parallel, LSB/2 at 1.2 mA. The 2 um
* width keeps the contact share of a unit small, so the step follows the
* long top and bottom resistors over the rsil corners.
XRP31  TAPP3 TAPP2 VSS  rsil w=2u l=23.1u b=0  ; 85 ohm unit
XRP32  TAPP3 TAPP2 VSS  rsil w=2u l=23.1u b=0
XRP33  TAPP3 TAPP2 VSS  rsil w=2u l=23.1u b=0
XRP34  TAPP3 TAPP2 VSS  rsil w=2u l=23.1u b=0
XRP21  TAPP2 TAPP1 VSS  rsil w=2u l=23.1u b=0
XRP22  TAPP2 TAPP1 VSS  rsil w=2u l=23.1u b=0
XRP23  TAPP2 TAPP1 VSS  rsil w=2u l=23.1u b=0
XRP24  TAPP2 TAPP1 VSS  rsil w=2u l=23.1u b=0
XRP11  TAPP1 TAP0 VSS   rsil w=2u l=23.1u b=0
XRP12  TAPP1 TAP0 VSS   rsil w=2u l=23.1u b=0
XRP13  TAPP1 TAP0 VSS   rsil w=2u l=23.1u b=0
XRP14  TAPP1 TAP0 VSS   rsil w=2u l=23.1u b=0
XR01   TAP0 TAPM1 VSS   rsil w=2u l=23.1u b=0
XR02   TAP0 TAPM1 VSS   rsil w=2u l=23.1u b=0
XR03   TAP0 TAPM1 VSS   rsil w=2u l=23.1u b=0
XR04   TAP0 TAPM1 VSS   rsil w=2u l=23.1u b=0
XRM11  TAPM1 TAPM2 VSS  rsil w=2u l=23.1u b=0
XRM12  TAPM1 TAPM2 VSS  rsil w=2u l=23.1u b=0
XRM13  TAPM1 TAPM2 VSS  rsil w=2u l=23.1u b=0
XRM14  TAPM1 TAPM2 VSS  rsil w=2u l=23.1u b=0
XRM21  TAPM2 TAPM3 VSS  rsil w=2u l=23.1u b=0
XRM22  TAPM2 TAPM3 VSS  rsil w=2u l=23.1u b=0
XRM23  TAPM2 TAPM3 VSS  rsil w=2u l=23.1u b=0
XRM24  TAPM2 TAPM3 VSS  rsil w=2u l=23.1u b=0

* ---------------------------------------------------------------- bottom
* Sized for 7 uA of base current at every tap, which pulls TAP0 down by
* about 1% of VCC.
XRB1  TAPM3 bottom1 VSS    rsil w=4u l=165.3u b=0  ; 1.16 kohm in four
XRB2  bottom1 bottom2 VSS  rsil w=4u l=165.3u b=0
XRB3  bottom2 bottom3 VSS  rsil w=4u l=165.3u b=0
XRB4  bottom3 VSS VSS      rsil w=4u l=165.3u b=0

* ---------------------------------------------------------------- decoupling
XCP3  TAPP3 VSS  cap_cmim w=26u l=26u  ; 1 pF
XCP2  TAPP2 VSS  cap_cmim w=26u l=26u
XCP1  TAPP1 VSS  cap_cmim w=26u l=26u
XC0   TAP0 VSS   cap_cmim w=26u l=26u
XCM1  TAPM1 VSS  cap_cmim w=26u l=26u
XCM2  TAPM2 VSS  cap_cmim w=26u l=26u
XCM3  TAPM3 VSS  cap_cmim w=26u l=26u

.ends ladder
