# ECL-to-CMOS delay attempts

The e2c_delay row of the specification holds the ECL-to-CMOS converter to at most 100 ps, from the lane-clock differential crossing to the CMOS output at VDD/2, worst of rise and fall on the even and the odd lane converter. The e2c testbench measures it with both lane-clock converters driven by the clock buffer, each loaded by 20 fF of wire and one flip-flop clock input. Every figure below comes from the schematic. Besides tt, slow and fast, the crossings are fast and cold (ff, 3.465 V, -40 C) and slow and hot (ss, 3.135 V, 85 C). Currents are per converter.

## 1 First cut

The npn pair took the latch levels directly, and its collectors sat on sg13_hv_pmos diodes that folded the current into lv NMOS mirrors and an inverter on VDD. The diode held the collectors at VCC minus 1.76 to 1.83 V, so the pair saturated with a forward Vbc of 0.7 to 0.88 V at every corner. The delay was 203 ps at tt, 305 ps at slow and 163 ps at fast. The other figures of this section were not recorded.

## 2 Second version

Emitter followers inside the cell dropped the pair bases by one Vbe, which took the pair out of saturation. The fold used 10 um hv PMOS diodes, a 1:2 mirror, 1 um lv NMOS diodes, an lv current comparator (3 um NMOS against an 8 um lv PMOS mirror) and an inverter. The follower, pair and sink stack was too tall, and the tail sinks fell to 0.11 to 0.34 V Vce at slow and -40 C. The hv diode nodes swung about 0.6 V on some 40 fF with a few hundred uA, and the lv PMOS mirror added a node on one edge.

The tt row below was made by `signoff sim signoff/hubcat.toml e2c --corner tt` on commit 70da1e9 (lv_vmax_v from its 3.465 V run). The slow, fast-and-cold and slow-and-hot rows were made by the same testbench deck in plain ngspice at those corners with the 0.4 V clock only. The fast delay of 162 ps was measured earlier and was not repeated.

| Corner | Delay (ps) | voh_frac | vol_frac | lv_vmax_v (V) | Pair forward Vbc (V) | VCC (mA) | VDD (mA) |
|---|---|---|---|---|---|---|---|
| tt | 201.0 | 1.017 | -0.014 | 1.220 | 0.121 | 1.240 | 0.917 |
| slow | 305.2 | 1.034 | -0.034 | 1.116 | 0.014 | 1.160 | 0.730 |
| fast | 162 | | | | | | |
| fast and cold | 145.5 | 1.013 | -0.010 | 1.338 | -0.067 | 1.434 | 1.158 |
| slow and hot | 326.5 | 1.020 | -0.019 | 1.102 | 0.258 | 1.043 | 0.693 |

## 3 Folded cascode

The pair takes the latch levels directly again, with 200 uA in two sink units under a 2.5 kohm rppd level shift. Each collector meets a 250 uA hv PMOS source from VCC and the source of an hv PMOS common-gate cascode, so the collectors swing little and sit near VCC - 1 V. The cascode gate G2 lies one rppd drop (12 kohm at 100 uA) under the source gate G1, both made by one VBS sink. Each cascode carries 50 uA with its side on and 250 uA with it off. A 180 fF MIM capacitor from each collector to its cascode drain passes the edge around the cascode, because the hv PMOS alone has a time constant near 35 ps at slow. Each cascode drain goes into a 1.2 um lv NMOS diode. The output node is driven by current with no inverter: the INP side pulls it down through a 1:4 NMOS mirror, and the INN side pulls it up through a 1:3 NMOS mirror and a 1:2 lv PMOS mirror.

The rows below were made by `signoff sim signoff/hubcat.toml e2c --corner CORNER` on commit 1046cfc, with `--corner fast --at temp=-40` and `--corner slow --at temp=85` for the crossings. Forward Vbc is that of the input pair, and Vce covers every npn of both converters.

| Corner | Delay (ps) | voh_frac | vol_frac | lv_vmax_v at 3.465 V (V) | Pair forward Vbc (V) | Largest npn Vce (V) | Least sink Vce (V) | VCC (mA) | VDD (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 113.6 | 0.944 | 0.065 | 1.20 | 0.012 | 1.22 | 0.90 | 0.528 | 0.739 |
| slow | 103.4 | 0.929 | 0.054 | 1.08 | 0.050 | 1.32 | 0.51 | 0.541 | 0.654 |
| fast | 128.1 | 0.953 | 0.082 | 1.32 | 0.030 | 1.43 | 1.25 | 0.534 | 0.818 |
| fast and cold | 109.1 | 0.957 | 0.069 | 1.32 | -0.053 | 1.33 | 0.97 | 0.571 | 0.858 |
| slow and hot | 124.3 | 0.929 | 0.062 | 1.08 | 0.023 | 1.14 | 0.81 | 0.458 | 0.586 |

The clock-path figures of the testbench did not move (clk_fwd_vbc_v 0.308 V at tt against 0.308 V before, lane period 1000 ps at every corner). The VCC current is about 0.53 mA against the planned 0.4 mA, which adds about 4 mW over nine converters. The least sink Vce at slow belongs to the bias sink XQB, whose base sat up to 0.39 V above its collector in a cell-level deck at slow. The kit's MIM model leaves the plate parasitics to extraction, so the bypass capacitors carry none here. Their bottom plates sit on the fold diode nodes, where an extracted parasitic will add some delay.

The operating point of the cell converges by Newton iteration at every corner once the bias block does, through nodesets on G1, G2 and both collectors inside the subcircuit. Without the collector nodesets every corner falls back to gmin stepping. With collector nodesets 0.1 V lower the whole testbench at tt and 3.465 V lost its operating point, so these values are fragile. The bias block alone steps at slow and hot.

At tt the fold diodes cross their midpoint 34 to 46 ps after the input crossing, and the output 94 to 113 ps after it. The slowest part is the release of the PMOS pull-up through its diode node on the falling output edge. The output levels come from the ratio of the two mirrors, so a stronger pull-down shortens fast and lengthens slow and hot. A 300 uA tail, an inverter after a current comparator node, or a resistive-feedback inverter gave no better worst case in a cell-level deck, because the lv devices at ss, 1.08 V and -40 C need about 30 ps to drive 25 fF even from a full-swing input. The row is missed by 3 to 28 ps.

## 4 Load on the PD node

At fast the falling output edge is the slow one. With probes in series with the two output devices (0 V sources in a scratch copy of the cell, the testbench deck with the 0.4 V clock alone), the pull-down XMNO reaches 0.75 mA some 100 ps after the input crossing, while the pull-up XMPO still carries about 0.6 mA, because PD has risen only from 0.46 V to 0.62 V (VDD at 1.32 V). The output therefore falls on about 0.15 mA. In the low state PD carries three times the 50 uA fold residual, so XMPO keeps about 0.39 mA against XMNO. At slow the rising edge is the slow one. There XMNP sits in triode with PD near 0.16 V, and XMNO releases slowly, because its diode node FP falls from 1.0 V while its current drops to 50 uA.

The changes below were run with the testbench deck and the 0.4 V clock alone, on the schematic at commit e7b5375, whose first row equals the e2c testbench at fast (130.7 ps). Each row gives the delays in ps from the lane-clock crossing to VDD/2 at the even converter (the odd one agrees within 0.1 ps). Resistors are rppd from PD to VDD, and the ideal sources were probes, not candidates.

| Change at PD | fast rise | fast fall | slow rise | slow fall | Worst |
|---|---|---|---|---|---|
| none (XMPD 6 um, XMPO 12 um, XMNP 3.5 um) | 88.9 | 130.7 | 105.0 | 97.7 | 130.7 |
| 1.8 kohm to VDD | 217.4 | 72.2 | 344.6 | 38.1 | 344.6 (voh 0.65 at slow) |
| 3.7 kohm to VDD | 135.2 | 95.5 | 166.7 | 73.8 | 166.7 |
| 3.7 kohm to VDD, XMNP 4.7 um | 101.6 | 114.3 | 122.1 | 85.9 | 122.1 |
| 2.4 kohm to VDD, XMNP 4.7 um, XMPO 16 um | 107.0 | 120.2 | 127.4 | 90.3 | 127.4 |
| 100 uA ideal source into PD | 111.5 | 110.5 | 131.4 | 85.0 | 131.4 |
| 40 uA ideal sinks on FP and FN (fold residual removed) | 121.2 | 152.9 | 127.3 | 124.8 | 152.9 |
| XMPD 12 um (1:1 mirror) | 141.3 | 91.8 | 167.5 | 72.7 | 167.5 |
| XMPD 12 um, XMNP 7 um (PD current doubled, 1:1 mirror) | 82.0 | 139.9 | 97.7 | 102.9 | 139.9 |
| XMPD 4 um, XMPO 8 um | 89.8 | 119.4 | 118.7 | 85.7 | 119.4 |
| XMPD 4 um, XMPO 8 um, XMNP 4.2 um | 76.6 | 132.4 | 104.0 | 89.6 | 132.4 |
| XMPD 4 um, XMPO 10 um | 76.2 | 141.9 | 95.0 | 99.4 | 141.9 |
| XMPD 3.5 um, XMPO 7 um | 88.4 | 113.1 | 123.6 | 78.8 | 123.6 (voh 0.889 at slow) |
| XMPD 3 um, XMPO 6 um | 89.6 | 108.9 | 136.6 | 73.1 | 136.6 (voh 0.871 at slow) |

Every change that frees PD sooner on the falling edge, by a bleed current, a resistor or a smaller mirror ratio, takes current from the rising edge at slow, where XMNP is already in triode. A smaller PD load at the same 2:1 ratio (XMPD 4 um, XMPO 8 um) gave the lowest worst case, and it was kept. Below 4 um the high level falls under 0.9 VDD at slow. Removing the fold residual at the diode nodes slows both edges, since each diode then starts its rise from deep off.

The rows below were made by `signoff sim signoff/hubcat.toml e2c --corner CORNER` on commit 56ec59f (schematic), lv_vmax_v from its 3.465 V run. Rise and fall are those of the even converter.

| Corner | Delay (ps) | Rise (ps) | Fall (ps) | voh_frac | vol_frac | lv_vmax_v at 3.465 V (V) | Least sink Vce (V) | VCC (mA) | VDD (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 104.1 | 96.8 | 104.1 | 0.928 | 0.060 | 1.20 | 0.92 | 0.514 | 0.677 |
| slow | 117.1 | 117.1 | 84.5 | 0.902 | 0.050 | 1.08 | 0.62 | 0.527 | 0.580 |
| fast | 118.0 | 88.7 | 118.0 | 0.941 | 0.075 | 1.32 | 1.27 | 0.522 | 0.767 |

Against the same testbench deck before the change (tt 95.3 and 116.1 ps, slow 105.0 and 97.7 ps, fast 88.9 and 130.7 ps for rise and fall), the rising edge moved by +1.5 ps at tt, +12.1 ps at slow and -0.2 ps at fast, and the falling edge by -12.0, -13.2 and -12.7 ps. The row's worst case fell from 130.7 ps to 118.0 ps and is still missed, now by 17 to 18 ps at slow and at fast. The bit and lane-clock converters are the same cell. The lane registers take the lane clock on its rising edge, which moved by at most 12 ps, while the raw bits change on both edges, so the capture window can move by up to 13 ps against the clock edge.

The output is a ratio of two mirrored currents that fight through most of each edge, and the corner sets which one wins: at fast the PMOS mirror, at slow the NMOS pull-down. A ratio at PD alone moves the miss between the two edges. The next step is an output that does not fight, such as a current comparator node whose two mirrors each turn off completely, followed by a sized inverter, or fold currents that scale with VDD.
