# Comparator threshold attempts

The threshold_error row holds the worst comparator threshold error, after the common gain and offset of the seven thresholds are removed, to 0.25 LSB (12.5 mV at 3.3 V) over 30 seeded samples at each of tt, slow and fast. Each comparator sums the collector currents of a signal pair and a reference pair at the transimpedance input, so its threshold lies where the input difference equals the reference difference. Both pairs have split tails with the degeneration resistor between their emitters. A difference between the side currents of one pair therefore acts as an offset of that current times the degeneration (d x RE), and a difference between the tail sums of the two pairs acts as a gain error of that slice, which is largest at the outer slices (reference difference of plus or minus 150 mV), where both pairs are compressed.

Every figure below comes from the schematic. Two tools made them:

- signoff's thresholds testbench on the whole front end, `signoff sim signoff/hubcat.toml thresholds --corner tt --samples 30 --out build/th30 -j 1` (after `make rtl`), which prints error_lsb for each sample.
- A slice-level harness (build/exp, not committed), which builds slices 0, 3 and 6 on the real level-1 tree, ladder, bias and clock buffer, sweeps the input at DC with the masters in track, and gives the rms deviation of each threshold from the mismatch-free run over seeded samples of the kit's mismatch libraries. A device group is isolated by setting mm_ok = 0 on every other kit device. Seeded runs start from nodesets taken from the mismatch-free operating point, because without them some seeds stall in gmin stepping. The harness rms includes the common offset of the level-1 tree, which the row removes.

## 1 First cut

Each input pair had six instances a side, each tail side four 100 uA sink units (npn13G2 Nx=1 with 505 ohm rppd, 50 mV), the degeneration was four rsil units, and each summing load four 1 x 1 um rppd units. signoff's thresholds testbench gave 0.263 LSB at tt (27 of 30 samples finished) and 0.288 LSB at fast (30 of 30). The clean-clone sign-off run gave 4.7 to 7.6 mV rms per comparator over 25 samples at tt, largest at the outer slices. The contribution table of the plan (section 5) was made from currents injected at tt.

## 2 Second version

The summing loads became sixteen 1.22 kohm rppd units a side (four strings of four), the pairs kept six instances a side, the tails four 100 uA units a side, and the degeneration 300 ohm in four 75 ohm rsil units. The transimpedance stage (Rf 2.4 kohm) gained cascodes and an anti-parallel diode clamp between the summing nodes. The table below gives the slice-level harness at tt over 18 samples, as run in the second version's worktree.

| Mismatch on | Slice 0 (mV rms) | Slice 3 (mV rms) | Slice 6 (mV rms) |
|---|---|---|---|
| Every device | 5.5 | 4.1 | 4.2 |
| Tail sinks and everything outside the slices | 4.4 | 2.7 | 2.6 |
| Summing loads and everything outside the slices | 0.8 | 0.55 | 0.6 |

Those group runs left mismatch on in the level-1 tree, the ladder and the bias, which add a common offset of 2.2 mV rms to every slice (section 3.3). The headroom testbench at slow gave tail_ratio 0.997 and tail_vce_v 0.359 V. The same harness rerun here over 19 samples at tt (seed 11 stopped in gmin stepping and was dropped) gave 4.84, 5.12 and 6.24 mV rms at slices 0, 3 and 6. signoff's thresholds testbench was not run on this version.

## 3 Third attempt

### 3.1 Design

Heavier degeneration was not taken, on a hand estimate that was not simulated. With split tails the side-current offset is d x RE, which grows with RE, while the gain error from the tail sums shrinks with it. For four units a side at 3.5% each, the two terms are about 0.035 x I x RE / 2 and 0.035 x S / 2, where S is the threshold's sensitivity to a relative tail difference (109 mV at RE = 300 ohm and 0.4 mA, 35 mV at 600 ohm). Their root sum square at the outer slices is 2.8 mV at 300 ohm and 4.2 mV at 600 ohm, and the centre slice grows in proportion to RE. The linear range I x RE of 120 mV was kept, and the error per unit and the number of units were attacked instead.

The changes against the second version are listed below.

| Part | Second version | Third attempt |
|---|---|---|
| Tail sink units a side | 4 x 100 uA, 505 ohm rppd | 8 x 50 uA, 1.02 kohm rppd and 355 ohm rsil in series |
| Signal and reference pair instances a side | 6 at 67 uA | 8 at 50 uA |
| Degeneration | 4 x 75 ohm rsil, w = 1 um | 8 x 37.5 ohm rsil, w = 2 um |
| Summing loads | 16 x 1.22 kohm a side | 16 x 1.2 kohm a side |
| Input cascodes | Nx = 4 | Nx = 6 |
| vcas drop resistor | 2.03 kohm | 2.11 kohm (vcas 8 mV lower) |

A 50 uA unit on the shared VBQ line runs at half the density of the bias unit, so its Vbe is VT ln 2 lower and its emitter drop is 68 mV at tt rather than 50 mV. The signal-pair transistors run at 50 uA a unit as well and their Vbe falls by about as much, so the sink's Vce at slow moves from 0.359 V to 0.349 V. The VT ln 2 term is PTAT. With an all-rppd emitter resistor the pair currents rose 4.5% at 85 C against the bias unit, which lowered the overloaded summing nodes by 33 mV and took the cascodes to 0.437 V forward Vbc at slow and hot. A quarter of each emitter resistor is therefore rsil (3100 ppm/K), which cancels that term. In a harness deck of one unit on the bias block at 0.35 V Vce (unit.body), the unit then carries 51.3 uA at tt, 50.2 uA at slow, 53.0 uA at fast, 52.6 uA at fast and cold and 49.9 uA at slow and hot, against 99.4 to 99.8 uA for the bias unit.

The loads and cascodes were changed for R17 alone. In a 1 GHz sine at +3 dBFS at slow, the cascodes reached 0.421 V forward Vbc with the second version's 1.22 kohm loads and Nx = 4 (0.415 V in the second version itself). The 1.2 kohm loads raise the summing nodes, and the larger cascodes lower the Vbe that adds to the pair's forward Vbc.

### 3.2 Threshold figures

signoff's thresholds testbench on commit dbbce84 (the sinks, pairs, degeneration and vcas of the table above, with the second version's loads and cascodes) gave the per-sample errors below at tt. The later load and cascode change was not rerun at tt. The row is met with 0.1418 LSB worst (sample 5). The operating point of every sample still went through gmin stepping (op_stepping 1 to 2), as in the earlier versions. Each sample took 54 to 122 s of analysis time (mean 80 s) on a loaded machine, as printed in its run.log.

| Samples | error_lsb |
|---|---|
| 1 to 10 | 0.1379, 0.1228, 0.1059, 0.1141, 0.1418, 0.1001, 0.0872, 0.0903, 0.0425, 0.1050 |
| 11 to 20 | 0.0845, 0.0751, 0.0836, 0.0909, 0.0792, 0.0705, 0.1102, 0.0831, 0.0716, 0.1206 |
| 21 to 30 | 0.1018, 0.1299, 0.1293, 0.0864, 0.0676, 0.1350, 0.0732, 0.1206, 0.1120, 0.1046 |

The nominal run gave thresholds of -150.69, -100.45, -50.218, 0, 50.219, 100.45 and 150.69 mV at the pins and lsb_mv 50.227. The table below gives the spread of each comparator over the same 30 samples, taken from the thresholds that each sample printed. The common offset of the seven thresholds has an rms of 2.43 mV.

| Comparator | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Deviation from nominal (mV rms) | 4.62 | 4.72 | 3.83 | 3.47 | 3.97 | 3.37 | 4.33 |
| Common offset removed (mV rms) | 3.39 | 3.73 | 2.80 | 3.63 | 3.40 | 2.17 | 3.50 |
| Common gain and offset removed (LSB rms) | 0.056 | 0.067 | 0.053 | 0.072 | 0.063 | 0.049 | 0.049 |

The same testbench at fast on commit c285293 (the final netlist), `signoff sim signoff/hubcat.toml thresholds --corner fast --samples 30 --out build/th30f -j 2`, met the row with 0.1875 LSB worst (sample 5). Every operating point again went through gmin stepping (op_stepping 2), and each sample took 65 to 123 s of analysis time (mean 86 s). The nominal thresholds were plus and minus 53.148, 106.30 and 159.45 mV and 0, with lsb_mv 53.151.

| Samples | error_lsb at fast |
|---|---|
| 1 to 10 | 0.0838, 0.1003, 0.1156, 0.1704, 0.1875, 0.1328, 0.0842, 0.0988, 0.0811, 0.1310 |
| 11 to 20 | 0.0930, 0.1551, 0.1054, 0.0789, 0.1130, 0.0949, 0.1268, 0.1275, 0.0935, 0.1031 |
| 21 to 30 | 0.1033, 0.0897, 0.1398, 0.0755, 0.1366, 0.1810, 0.1073, 0.0673, 0.0964, 0.0869 |

The spread of each comparator at fast is given below. The common offset has an rms of 3.19 mV.

| Comparator | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Deviation from nominal (mV rms) | 5.56 | 4.45 | 4.93 | 6.37 | 3.94 | 4.90 | 5.05 |
| Common offset removed (mV rms) | 4.18 | 3.77 | 4.29 | 4.42 | 2.65 | 4.19 | 3.91 |
| Common gain and offset removed (LSB rms) | 0.062 | 0.069 | 0.076 | 0.083 | 0.054 | 0.072 | 0.046 |

The slow corner was not run through signoff's testbench.

### 3.3 Slice-level contributions

The slice-level harness at tt on the final netlist (commit 56daba6) gave the figures below. Each group ran on the first seeds of the full run.

| Mismatch on | Samples | Slice 0 (mV rms) | Slice 3 (mV rms) | Slice 6 (mV rms) |
|---|---|---|---|---|
| Every device | 20 | 3.99 | 4.28 | 5.34 |
| Tail sinks | 8 | 1.23 | 1.11 | 1.55 |
| Signal and reference pairs | 8 | 2.08 | 1.73 | 2.03 |
| Degeneration | 6 | 0.10 | 0.00 | 0.14 |
| Summing loads | 4 | 0.50 | 0.58 | 0.54 |
| Level-2 tree | 4 | 1.77 | 0.84 | 1.12 |
| Level-1 tree, ladder, bias and clock buffer (commit dbbce84) | 10 | 2.16 | 2.18 | 2.20 |
| Rest of the preamp (transimpedance stage, cascodes, followers, Rf; commit dbbce84) | 10 | 1.43 | 1.30 | 2.15 |

The level-1 group moves every threshold by the same amount (means of -0.95, -1.00 and -1.05 mV), so the row removes it. With its 2.2 mV taken out in quadrature, the second version's tail sinks gave about 3.8, 1.6 and 1.4 mV. They now give 1.2, 1.1 and 1.6 mV, and the pairs have become the largest group. With every device on, seeds 1 to 4 gave 2.37, 3.66 and 4.96 mV rms at slow and 2.92, 6.31 and 7.53 mV rms at fast, against 4.44, 5.25 and 5.66 mV at tt on the same seeds. One of the four seeds carries slice 6 to 9.7 mV at tt and 14.4 mV at fast, where the tail sinks and the pairs give 3.0 mV and 4.3 mV of it at tt.

### 3.4 Other rows

The figures below were made by `signoff sim signoff/hubcat.toml BENCH --corner CORNER` on the final netlist, except where a harness run is named.

| Figure | tt | slow | fast | Before (second version) |
|---|---|---|---|---|
| preamp pm_deg | 137.4 | 121.3 | 169.0 | 134.1 at tt |
| preamp bw_ghz | 11.45 | 11.09 | 12.17 | 12.60 at tt |
| preamp gain_db | 15.43 | 18.07 | 13.34 | 15.36 at tt |
| regen t90_ps | 41.7 | 43.8 | 40.1 | 26.0 at tt (commit dbbce84) |
| tree bw_ghz | 27.15 | | 25.69 | 27.35 at tt |

The headroom testbench at slow (commit dbbce84) printed tail_ratio 1.2948 and tail_vce_v 0.349 V. It reads the voltage across XRTSP1 (now 1.02 kohm rppd above a 355 ohm rsil) against the 505 ohm bias resistor, so the current ratio is 1.2948 x 2 x 550.3 / 1415.9 = 1.0065 with the slow-corner resistances. The differential input capacitance of one preamp rose from 10.1 fF to 13.1 fF in an AC run of the preamp alone at tt (harness deck cin.body).

The regeneration figures include the latch change made at the same time (Nx = 4 load diodes and 10 fF load capacitors against the clock-edge saturation of its pairs), which alone moved t90 from 26 ps to 42 ps at tt.

Forward Vbc was checked on the switching and signal npn13G2 of slices 0, 3 and 6 (input pairs, input cascodes, transimpedance pairs and cascodes, followers and latch pairs) with the slice-level harness, in a DC sweep to 0.314 V at the pins (+3.5 dBFS, harness body slicedc.body) and in a 5 ns transient of a 968.75 MHz sine at +3 dBFS with the 2 GHz clock (slicetr.body). The table gives the largest value and its device, and the Vce figures over both runs of each corner. The slow, fast-and-cold and slow-and-hot transients ran on commit 56daba6 without the latch note of commit c285293, which changes no device.

| Corner | DC sweep (V) | Transient, preamp (V) | Transient, latch (V) | Largest Vce (V) | Least sink Vce (V) |
|---|---|---|---|---|---|
| tt | 0.350 (XQCA) | 0.375 (XQCB) | 0.339 (XQM1) | 1.369 | 0.557 |
| slow | 0.365 (XQSP1) | 0.394 (XQCB) | 0.379 (XQM1) | 1.450 | 0.191 |
| fast | 0.345 (XQCA) | 0.364 (XQCB) | 0.299 (XQM2) | 1.441 | 0.712 |
| fast and cold, 3.465 V, -40 C | 0.372 (XQTB1) | 0.398 (XQTA1) | 0.323 (XQM1) | 1.409 | 0.605 |
| slow and hot, 3.135 V, 85 C | 0.386 (XQSP1) | 0.393 (XQCB) | 0.361 (XQM2) | 1.310 | 0.442 |

At +3 dBFS in the DC sweep at slow and hot, the cascode sits at 0.373 V and the signal pair at 0.370 V. In the second version the same transients reached 0.415 V in the input cascode at slow and 0.399 V in the transimpedance pair at fast and cold, so a DC check alone misses the overshoot of about 30 mV at the summing node. The least sink Vce at slow is that of a latch tail sink for a few ps at a clock edge at -40 C. The 0.3 V rule applies to level-shifted sinks at slow and hot.
