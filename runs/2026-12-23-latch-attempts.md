# Latch and clock path attempts

The master-slave latch and the clock buffer's divider steer each tail between a data pair and a hold pair. In the first cut the clock pair switched the whole tail, so the pair that it turned off had a floating emitter node, and its transistors sat near 0.24 V of Vbe, where a lone npn13G2 reaches no direct operating point in ngspice (operating-point attempts of 2026-12-22). The same latch took 150.9 ps to regenerate on the centre slice at ss, 3.135 V and 85 C, and sink_vce_cold missed at slow. This record covers the keep-alive currents, the faster slave, the clock driver's swing and the regeneration bench on the clock spine.

The aims were: no npn13G2 under 0.3 V of Vbe at any bench's operating point, in track and in hold, at tt, slow and fast; regeneration of at most 150 ps at every corner and at most 135 ps on the slower slice at ss, 3.135 V and 85 C; sink_vce_cold (at least 0.25 V); forward Vbc of switching devices of at most 0.4 V (vbc_convert, vbc_clock).

Every slice instance in these runs simulates the extraction of the drawn slice (`make extract` before each run), so the latch and preamp figures come from the extracted slice. The clock buffer, bias, ladder, level-1 tree, terminations and ECL-to-CMOS converters are schematic, and so are the seven latches of the e2c bench. Runs were made with `signoff sim signoff/hubcat.toml BENCH --corner CORNER -j 1`, with `--at temp=85 --at vdd=3.135` for the slow and hot crossing (written ss85 below) and `--at cmpin=0.125 --at vdd=3.135 --at temp=-40` for the sink_vce_cold case. Regeneration figures are given as worse, outer (slice 0) and centre (slice 3), in ps.

## 1 Starting point

Commit 2e8e494. The regen bench then clocked slice 0 and slice 3 straight from the clock buffer, with no spine and no bit-line wire.

| Run | Figure |
|---|---|
| regen tt | outer 120.6, centre 123.7 |
| regen slow | outer 126.6, centre 132.2 |
| regen fast | outer 119.3, centre 119.2 |
| stress, slow, cmpin 0.125, 3.135 V, -40 C | sink_vce_min_v 0.2298 (lane-clock follower sink xclk.xqlp1), vbc_max_v 0.3925 |
| same run, first time point | every latch's off hold or data transistor at 0.240 V of Vbe (xs0.xlat_xqm4 and others); summing clamp diodes at -0.48 to 0.12 V |

The regen bench on the spine (section 5) with this latch gave outer 119.1 and centre 122.4 at tt. With the sparse solver it took 524 s of CPU, and with KLU 133 s.

## 2 Keep-alive and clock swing

An rppd joins the data-pair and hold-pair emitter nodes of each latch (5 kohm) and of each divider latch (3.9 kohm). The pair that the clock turns off takes VT ln(Ion/Ik) across it from the tail, so it carries a few tens of uA with no sink of its own and no headroom. By hand, a sink on the emitter node would see up to 1.75 V of Vce at 3.465 V and 85 C, and a resistor to VSS would need some 145 kohm for 10 uA. The CML driver's loads went from 150 to 100 ohm (0.2 V a side), and the lane-clock follower shift from 1.78 to 1.44 kohm.

These runs used the regen deck without the five loading slices (a copy outside the project), tt and ss85.

| Change | tt | ss85 |
|---|---|---|
| latch keep-alive alone | 125.8 (107.6, 125.8) | |
| with the clock buffer changes | 128.8 (110.0, 128.8) | 152.1 (134.1, 152.1) |

The keep-alive speeds the outer slice, probably because its data pair no longer starts from a floating emitter after the full-scale decision. The lower clock swing slows both slices by about 3 ps. ss85 missed the 135 ps aim.

## 3 Slave load capacitors

The slave's 500 ohm loads carried 20 fF each, as the master's do, besides some 19 fF of extracted wire. Same reduced deck.

| Slave capacitors | tt | ss85 | Slave data pair forward Vbc in the measured window, ss85 |
|---|---|---|---|
| 20 fF | 128.8 (110.0, 128.8) | 152.1 (134.1, 152.1) | 0.299 V |
| 10 fF | 114.2 (99.3, 114.2) | 135.4 (121.4, 135.4) | 0.304 V |
| none | 85.6 (84.0, 85.6) | 105.2 (102.8, 105.2) | 0.311 V |

Without them, the stress bench gave these figures.

| Run | Figure |
|---|---|
| slow, cmpin 0.125, 3.135 V, -40 C | sink_vce_min_v 0.2274 (master follower sink xs2.xlat_xqfmn1 at 383 ps); latch forward Vbc at most 0.364 V (xs6.xlat_xqs2); master tail sinks 0.273 V at the clock crossing |
| fast, 3.465 V, -40 C | vbc_max_v 0.4071 (preamp, xs0.xpre_xqtb1); latch at most 0.302 V; vce_max_v 1.4389 |

## 4 Master follower shift

The master follower shift went from 1.73 to 1.47 kohm, which lifts its sinks by about 80 mV and leaves them 1.12 V at most at fast and -40 C (section 3 run). Full regen bench (section 5):

| Run | Figure |
|---|---|
| regen tt | 82.0 (81.8, 82.0) |
| regen slow | 86.5 (86.5, 86.2) |
| regen fast | 80.3 (80.2, 80.3) |
| regen ss85 | 100.0 (98.8, 100.0) |
| stress, slow, cmpin 0.125, 3.135 V, -40 C | sink_vce_min_v 0.2594 (clock input follower sink xclk.xqip1); master tails 0.273 V |

## 5 Final

The clock input follower shift went from 1.78 to 1.6 kohm, and the keep-alive resistors were redrawn at 0.5 x 9.5 um in the latch pair row of the slice. Figures on commit 9fbe6c9. The regen bench now hangs slices 0 and 3 on the converter's clock spine, with slices 1, 2, 4, 5 and 6 at mid-scale as its other loads and 20 fF of bit-line wire on each measured output. Each slice is timed from its own spine tap, and the row reads the slower.

| Run | Worse | Outer | Centre | Operating point |
|---|---|---|---|---|
| regen tt | 87.5 | 87.5 | 85.6 | true gmin stepping (dynamic failed) |
| regen slow | 90.6 | 90.6 | 87.7 | direct |
| regen fast | 87.8 | 87.8 | 85.7 | true gmin stepping |
| regen ss85 | 105.9 | 105.9 | 104.3 | dynamic gmin stepping |

The stress runs gave the following (largest Vce, least sink Vce, largest forward Vbc of a switching device over the whole converter, and that of the latches and the clock buffer alone).

| Run | vce_max_v | sink_vce_min_v | vbc_max_v | Latch Vbc | Clock buffer Vbc |
|---|---|---|---|---|---|
| tt, 3.465 V, -40 C | 1.3937 | 0.5882 | 0.3715 | 0.329 | 0.292 |
| tt, 3.465 V, 85 C | 1.3558 | 0.6916 | 0.3746 | 0.322 | 0.304 |
| slow, 3.465 V, -40 C | 1.4112 | 0.5699 | 0.3969 | 0.360 | 0.321 |
| slow, 3.465 V, 85 C | 1.3824 | 0.6669 | 0.3846 | 0.354 | 0.328 |
| fast, 3.465 V, -40 C | 1.4389 | 0.6025 | 0.4071 | 0.300 | 0.266 |
| fast, 3.465 V, 85 C | 1.4640 | 0.7121 | 0.3560 | 0.289 | 0.270 |
| slow, cmpin 0.125, 3.135 V, -40 C (sink_vce_cold) | 1.4084 | 0.2751 | 0.3924 | 0.359 | 0.322 |
| slow, cmpin 0.125, 3.135 V, 85 C (sink_vce) | 1.3164 | 0.3767 | 0.3735 | | |

sink_vce_cold is met with 0.2751 V, set by the master tail sinks at the clock crossing (519 ps). The run at fast, 3.465 V and 85 C, which lost its operating point before, now completes, so all six vce_stress runs are measured (1.464 V at most). vbc_clock still misses at fast and -40 C in the preamp's transimpedance pair. The stress run at tt, 3.465 V and 85 C with the common mode at its low edge (a case that no row asks for) stopped with a time step too small at 84 ps, naming the bias block's beta helper; commit 2e8e494 stops in the same case at 161 ps, naming the bias reference.

The CML driver's 0.2 V a side still steers the tails fully. At the regen bench's operating point at fast (85 C) the off clock transistor of each latch and divider pair sits 0.18 V under the on one, so it carries under 0.5% of the tail after the on transistor's emitter resistance, and 0.01% at slow.

The converter bench ran at tt and slow on the final design.

| Run | enob | vbc_max_v | op_stepping | cpu_s | Time points |
|---|---|---|---|---|---|
| convert tt | 2.679 | 0.3614 | 2 | 679.1 | 6434 |
| convert slow | 2.743 | 0.3885 | 1 | 788.9 | 7106 |
| convert tt, commit 2e8e494 | 2.694 | 0.3599 | 2 | 726 | 7079 |

The CPU times come from a shared, loaded machine. The commit 2e8e494 run, made under the same load, took 726 s, against 339.8 s in its sign-off run, so the converter's time is unchanged by this work.

The least Vbe of an npn13G2 of the latches and the clock buffer at each operating point (ngspice `op` on the bench's own netlist, or the first time point of the transient) is given below. Track is the bench's own clock state (CKP high); hold is the same deck with the clock sources swapped.

| Bench | tt | slow | fast |
|---|---|---|---|
| regen, track | 0.446 | 0.497 | 0.406 |
| regen, hold | 0.513 | 0.561 | 0.470 |
| stress (3.465 V, first point) | | 0.494 (3.135 V, -40 C) | 0.540 (-40 C), 0.404 (85 C) |
| e2c (schematic latches) | 0.496 | 0.529 | 0.439 |
| convert (first point, latches held by .ic) | 0.429 | 0.479 | |

In every case the least is a transistor of the pair that the clock turned off, on the side that its own differential input turns off. The devices under 0.3 V are now the preamp's summing clamp diodes alone (-0.48 to 0.12 V), and the regen, stress, e2c and convert operating points that still fall back to gmin stepping hold them.

The drawn slice passed `signoff run signoff/slice.toml`: DRC 0, LVS match, 120.1 x 399.9 um (48,030 um2).

## Outcome

Regeneration meets its row at every corner with 87.5 to 90.6 ps on the slower slice, and 105.9 ps at ss, 3.135 V and 85 C, inside the 135 ps aim. sink_vce_cold is met (0.2751 V) and leaves signoff/pending, and so does vce_stress, now measured in all six runs. No latch or clock-buffer transistor sits under 0.4 V of Vbe at an operating point. op_convert, op_thresholds and vbc_clock stay pending on the preamp.
