* ----------------------------------------------------------------------
* term.sp    50 ohm termination of a differential pin pair to VCC
* ----------------------------------------------------------------------

.subckt term P N VCC VSS
* 50 ohm rppd, 0.18 squares of 20 um, 0.2 mA/um at 4 mA
XRP P VCC VSS rppd w=20u l=3.58u b=0
XRN N VCC VSS rppd w=20u l=3.58u b=0
.ends term
