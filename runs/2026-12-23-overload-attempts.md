# Slice overload attempts

The summing_swing and delay_spread rows hold the preamp's summing nodes within 0.2 V of balance and the crossing delays of slice 0 (after 328 mV and after 28 mV of overdrive) and of the centre slice within 5 ps of each other, with the converter's front end driven at 968.75 MHz and -1 dBFS (benches/overload.sp). The masters are held in track, and each delay runs from the preamp input difference crossing the slice's tap difference to the master output crossing zero. The swing is taken from each slice's mean common mode over the record. Every figure below comes from the overload bench with the extracted slice (make extract) unless it is marked as the schematic, and was made by

    signoff sim signoff/hubcat.toml overload --corner CORNER --out build/sim-NAME -j 1

## 1 First attempt

The zero-biased diode pair was replaced by forward-biased catches on each summing node: an npn follower from VCC whose base line (catchhi) sits one keep-alive Vbe above balance, and a diode-connected npn13G2 into a rail (catchlo) held by a follower with a 600 uA sink. A diode stack catchhi - catchmid - catchlo fed by 18 kohm from VCC sets both lines, and a degenerated pair holds catchmid at the common mode of the summing nodes (a 15 kohm averaging pair) by driving the rail follower's base. Rf went from 2.4 to 2.6 kohm to win back gain. This is commit eab0852.

The keep-alive currents at balance (schematic, one preamp at its threshold) are given below.

| Case | Down catch (uA) | Up catch (uA) | catchmid - common mode (mV) |
|---|---|---|---|
| tt | 4.16 | 3.69 | 1.2 |
| slow | 3.96 | 2.82 | 2.9 |
| fast | 4.83 | 4.29 | 1.5 |
| ss, 3.135 V, 85 C | 3.37 | 7.34 | -12.9 |
| ff, 3.465 V, -40 C | 4.77 | 1.26 | 13.2 |

The overload bench gave the following.

| Corner | swing_max_v (V) | Deep (ps) | Shallow (ps) | Centre rise / fall (ps) | delay_spread_ps |
|---|---|---|---|---|---|
| tt | 0.1626 | 65.5 | 55.6 | 61.7 / 62.3 | 9.9 |
| slow | 0.1509 | 64.8 | 54.6 | 62.7 / 63.3 | 10.3 |
| fast | 0.1727 | 63.5 | 52.7 | 59.1 / 59.6 | 10.8 |

The preamp bench (schematic) gave a phase margin of 180, 166 and 180 deg at tt, slow and fast, and a gain of 14.53, 17.14 and 12.41 dB. The nominal threshold sweep at tt (signoff sim signoff/hubcat.toml thresholds --corner tt --samples 0, extracted slices) converged after dynamic gmin stepping and gave lsb_mv = 50.049 and error_lsb = 0.0002, and the first four mismatch samples at tt gave 0.124 to 0.193 LSB. The tree bench gave tree_bw = 19.5 GHz at tt. The slice configuration passed (signoff run signoff/slice.toml: DRC, LVS, slice_gain 14.53, 17.14 and 12.41 dB, area 55,356 um2).

Stage by stage at tt (extracted slice, the same deck with the preamp and transimpedance outputs saved), the delays to the summing-node, preamp-output and master crossings were 15.4, 36.4 and 65.5 ps after the deep overdrive, 14.0, 30.9 and 55.6 ps after the shallow one and 20.0, 38.0 and 62.0 ps on the centre slice. A DC sweep of the same deck put slice 0's threshold 0.02 mV from its tap difference, so no static offset enters the spread. The summing nodes now swing 0.15 V instead of 0.45 to 0.87 V, and the deep and centre delays agree within 3.5 ps. The shallow case is fast because neither the transimpedance stage nor the master reaches its limit after 28 mV (0.098 V at the transimpedance output against 0.29 V after the deep overdrive).

## 2 Second attempt

The stack resistor was halved (five 1.8 kohm units), which doubles the keep-alive currents and sharpens the catches. At tt the bench gave swing_max_v = 0.1478 V and deep, shallow and centre delays of 63.3, 54.5 and 58.7 / 59.3 ps, so delay_spread_ps = 8.8. The preamp gain fell to 11.72 dB at fast (schematic), under the slice_gain row, so the change was not kept.

## 3 Third attempt

Rf went back to 2.4 kohm with the first attempt's catches, for a faster transimpedance stage. At tt the bench gave swing_max_v = 0.1617 V and 64.3, 55.0 and 60.8 / 61.4 ps, so delay_spread_ps = 9.3. The preamp bench's operating point at fast did not finish within 10 minutes, so the change was not kept.

## 4 Forward Vbc at +3 dBFS

A two-slice deck (schematic slices 0 and 3 with their latches in track, the level-2 inputs driven at 0.277 V peak differential and 968.75 MHz from 50 ohm, ss, -40 C, 3.135 V) gave the largest forward Vbc below, with the first attempt's clamp and with the diode pair of commit 2e8e494.

| Devices | Diode pair (V) | Catches (V) |
|---|---|---|
| Cascodes (XQCA, XQCB) | 0.382 | 0.033 |
| Transimpedance pair | 0.312 | 0.033 |
| Transimpedance cascodes (XQKA, XQKB) | 0.376 | 0.353 |
| Signal pair | 0.438 | 0.415 |

The same deck at ff, -40 C and 3.465 V gave at most 0.365 V (signal pair) and 0.148 V (transimpedance pair) with the catches. The signal pair's forward Vbc is set by the cascode bias (vcas), which the clamp does not move, and it stays over 0.4 V at ss and -40 C in this deck.

## 5 Result

The first attempt stands. summing_swing is met at every corner. delay_spread misses by about 5 ps, set by the shallow overdrive, after which the transimpedance stage and the master recover from below their limits. A tighter summing clamp moves it by about 1 ps and costs gain that the slice_gain row does not have at fast, so the row stays in signoff/pending.
