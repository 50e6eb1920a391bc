* ----------------------------------------------------------------------
* hubcat.sp    HUBCAT top level with estimated wire loads
* ----------------------------------------------------------------------

.include term.sp
.include tree_l1.sp
.include slice.sp
.include ladder.sp
.include bias.sp
.include clkbuf.sp
.include ecl2cmos.sp
.include encoder.sp

* ---------------------------------------------------------------- analog core
* Pins to the seven ECL bit pairs and the ECL lane clock pair.

.subckt hubcat_front INP INN CLKP CLKN IREF
+ B0P B0N B1P B1N B2P B2N B3P B3N B4P B4N B5P B5N B6P B6N
+ LCKP LCKN VBS VCC VSS

* termination and bias
xtermin  INP INN VCC VSS term
xtermclk CLKP CLKN VCC VSS term
xbias    IREF VBQ VBS VCC VSS bias

* input pad and bond wire to the termination
xcpadp   INP VSS cparasitic c=40f
xcpadn   INN VSS cparasitic c=40f

* level-1 follower
xl1 INP INN L1P L1N VBQ VCC VSS tree_l1

* L1 spine, 2 um wide Metal3 past the seven slices, 25 um a slice
xrl1p0 L1P  L1P0 Rparasitic r=0.5
xrl1n0 L1N  L1N0 Rparasitic r=0.5
xrl1p1 L1P0 L1P1 Rparasitic r=0.5
xrl1n1 L1N0 L1N1 Rparasitic r=0.5
xrl1p2 L1P1 L1P2 Rparasitic r=0.5
xrl1n2 L1N1 L1N2 Rparasitic r=0.5
xrl1p3 L1P2 L1P3 Rparasitic r=0.5
xrl1n3 L1N2 L1N3 Rparasitic r=0.5
xrl1p4 L1P3 L1P4 Rparasitic r=0.5
xrl1n4 L1N3 L1N4 Rparasitic r=0.5
xrl1p5 L1P4 L1P5 Rparasitic r=0.5
xrl1n5 L1N4 L1N5 Rparasitic r=0.5
xrl1p6 L1P5 L1P6 Rparasitic r=0.5
xrl1n6 L1N5 L1N6 Rparasitic r=0.5
xcl1p  L1P  VSS cparasitic c=30f
xcl1n  L1N  VSS cparasitic c=30f
xcl1p0 L1P0 VSS cparasitic c=20f
xcl1n0 L1N0 VSS cparasitic c=20f
xcl1p1 L1P1 VSS cparasitic c=20f
xcl1n1 L1N1 VSS cparasitic c=20f
xcl1p2 L1P2 VSS cparasitic c=20f
xcl1n2 L1N2 VSS cparasitic c=20f
xcl1p3 L1P3 VSS cparasitic c=20f
xcl1n3 L1N3 VSS cparasitic c=20f
xcl1p4 L1P4 VSS cparasitic c=20f
xcl1n4 L1N4 VSS cparasitic c=20f
xcl1p5 L1P5 VSS cparasitic c=20f
xcl1n5 L1N5 VSS cparasitic c=20f
xcl1p6 L1P6 VSS cparasitic c=20f
xcl1n6 L1N6 VSS cparasitic c=20f

* reference ladder
xladder TM3 TM2 TM1 T0 TP1 TP2 TP3 VCC VSS ladder

* clock buffer and divider
xclk CLKP CLKN CK0P CK0N LCKP LCKN VBS VCC VSS clkbuf

* clock spine, balanced from its middle (slice 3) outwards
xrckp3 CK0P CKP3 Rparasitic r=2
xrckn3 CK0N CKN3 Rparasitic r=2
xrckp2 CKP3 CKP2 Rparasitic r=1
xrckn2 CKN3 CKN2 Rparasitic r=1
xrckp1 CKP2 CKP1 Rparasitic r=1
xrckn1 CKN2 CKN1 Rparasitic r=1
xrckp0 CKP1 CKP0 Rparasitic r=1
xrckn0 CKN1 CKN0 Rparasitic r=1
xrckp4 CKP3 CKP4 Rparasitic r=1
xrckn4 CKN3 CKN4 Rparasitic r=1
xrckp5 CKP4 CKP5 Rparasitic r=1
xrckn5 CKN4 CKN5 Rparasitic r=1
xrckp6 CKP5 CKP6 Rparasitic r=1
xrckn6 CKN5 CKN6 Rparasitic r=1
xcckp0 CKP0 VSS cparasitic c=20f
xcckn0 CKN0 VSS cparasitic c=20f
xcckp1 CKP1 VSS cparasitic c=20f
xcckn1 CKN1 VSS cparasitic c=20f
xcckp2 CKP2 VSS cparasitic c=20f
xcckn2 CKN2 VSS cparasitic c=20f
xcckp3 CKP3 VSS cparasitic c=30f
xcckn3 CKN3 VSS cparasitic c=30f
xcckp4 CKP4 VSS cparasitic c=20f
xcckn4 CKN4 VSS cparasitic c=20f
xcckp5 CKP5 VSS cparasitic c=20f
xcckn5 CKN5 VSS cparasitic c=20f
xcckp6 CKP6 VSS cparasitic c=20f
xcckn6 CKN6 VSS cparasitic c=20f

* slices, k - 3 LSB threshold each
xs0 L1P0 L1N0 TM3 TP3 CKP0 CKN0 B0P B0N VBQ VBS VCC VSS slice
xs1 L1P1 L1N1 TM2 TP2 CKP1 CKN1 B1P B1N VBQ VBS VCC VSS slice
xs2 L1P2 L1N2 TM1 TP1 CKP2 CKN2 B2P B2N VBQ VBS VCC VSS slice
xs3 L1P3 L1N3 T0  T0  CKP3 CKN3 B3P B3N VBQ VBS VCC VSS slice
xs4 L1P4 L1N4 TP1 TM1 CKP4 CKN4 B4P B4N VBQ VBS VCC VSS slice
xs5 L1P5 L1N5 TP2 TM2 CKP5 CKN5 B5P B5N VBQ VBS VCC VSS slice
xs6 L1P6 L1N6 TP3 TM3 CKP6 CKN6 B6P B6N VBQ VBS VCC VSS slice

* bit lines to the ECL-to-CMOS row
xcb0p B0P VSS cparasitic c=20f
xcb0n B0N VSS cparasitic c=20f
xcb1p B1P VSS cparasitic c=20f
xcb1n B1N VSS cparasitic c=20f
xcb2p B2P VSS cparasitic c=20f
xcb2n B2N VSS cparasitic c=20f
xcb3p B3P VSS cparasitic c=20f
xcb3n B3N VSS cparasitic c=20f
xcb4p B4P VSS cparasitic c=20f
xcb4n B4N VSS cparasitic c=20f
xcb5p B5P VSS cparasitic c=20f
xcb5n B5N VSS cparasitic c=20f
xcb6p B6P VSS cparasitic c=20f
xcb6n B6N VSS cparasitic c=20f
xclkp LCKP VSS cparasitic c=20f
xclkn LCKN VSS cparasitic c=20f
.ends hubcat_front

* ---------------------------------------------------------------- converter

.subckt hubcat INP INN CLKP CLKN IREF RST_N DE0 DE1 DE2 DO0 DO1 DO2 LANE_CLK VCC VDD VSS
xfront INP INN CLKP CLKN IREF
+ B0P B0N B1P B1N B2P B2N B3P B3N B4P B4N B5P B5N B6P B6N
+ LCKP LCKN VBS VCC VSS hubcat_front

* ECL to CMOS, seven bits and two lane clocks
xe0  B0P  B0N  T0   VBS VCC VDD VSS ecl2cmos
xe1  B1P  B1N  T1   VBS VCC VDD VSS ecl2cmos
xe2  B2P  B2N  T2   VBS VCC VDD VSS ecl2cmos
xe3  B3P  B3N  T3   VBS VCC VDD VSS ecl2cmos
xe4  B4P  B4N  T4   VBS VCC VDD VSS ecl2cmos
xe5  B5P  B5N  T5   VBS VCC VDD VSS ecl2cmos
xe6  B6P  B6N  T6   VBS VCC VDD VSS ecl2cmos
xee  LCKP LCKN CLKE VBS VCC VDD VSS ecl2cmos
xeo  LCKN LCKP CLKO VBS VCC VDD VSS ecl2cmos

* CMOS wires into the lane registers
xct0 T0   VSS cparasitic c=20f
xct1 T1   VSS cparasitic c=20f
xct2 T2   VSS cparasitic c=20f
xct3 T3   VSS cparasitic c=20f
xct4 T4   VSS cparasitic c=20f
xct5 T5   VSS cparasitic c=20f
xct6 T6   VSS cparasitic c=20f
xcce CLKE VSS cparasitic c=40f
xcco CLKO VSS cparasitic c=40f

* encoder
xenc T0 T1 T2 T3 T4 T5 T6 CLKE CLKO RST_N DE0 DE1 DE2 DO0 DO1 DO2 VDD VSS encoder

* lane clock output: CLKE itself, the even lane registers' own clock, behind
* the pin wire. Characterized unloaded; a load here slows those registers.
xrlane CLKE LANE_CLK Rparasitic r=5
.ends hubcat
