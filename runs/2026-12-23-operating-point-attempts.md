# Operating-point attempts on the revised slice

The record of 2026-12-22 (operating-point attempts, sections 1 to 4) ends with two steps: keep-alive currents in every switched tail with a summing clamp whose junctions stay forward biased, and start values from a converged solution. Both are now in the slice (forward-biased catches, keep-alive resistors in the latches and the divider) and in the convert bench (benches/convert_nodesets.sp from benches/nodesets.py). This record gives what they did for the convert, threshold and stress benches, and the limit that remains. The decks are those written by `signoff sim signoff/hubcat.toml BENCH --samples 0` on the extracted slice (circuit of commit 9cc212c), run again in plain ngspice with signoff's start-up file and header in a scratch folder that is not committed, `op` only unless stated. "Direct" means no gmin or source stepping in the log.

## 1 Convert bench

With the divider and slave outputs held by `.ic` and start values for every named npn13G2 terminal, the converter's operating point is direct at tt and slow and takes one dynamic gmin stepping at fast (op_stepping 0, 0, 1; signoff sim convert at tt, slow and fast, extracted slices). The least Vbe at that operating point is 0.429 V at tt, 0.474 V at slow and 0.362 V at fast (vbe_least, at least 0.3 V, met).

## 2 Threshold bench at fast

The nominal threshold deck at fast (ff, bcs, 3.465 V, 85 C) was solved with several start values and model cards. Times are ngspice's analysis time on one thread.

| Deck | Operating point | Time |
|---|---|---|
| generated nodesets (742 named npn13G2 terminals, slaves held decided when they were solved) | dynamic gmin failed, true gmin completed | 135 s |
| the same nodesets taken from the free solution (slaves as gmin stepping leaves them) | dynamic gmin failed, true gmin completed | 150 s |
| the same, plus nodesets on every extracted net (1708 nodes) | dynamic gmin, still running after 4 minutes | |
| the same free nodesets, itl1 = 1000 | no convergence in 9 minutes of direct iteration | |
| no nodesets | dynamic gmin failed, true gmin completed | 37 s |
| nodesets on the slave outputs alone | true gmin completed | 54 s |
| free nodesets, ECL-to-CMOS loads removed | true gmin completed | 125 s |
| free nodesets, slave hold pairs cross-wired so that no slave is bistable | true gmin completed | 528 s |
| free nodesets, clamp servo opened (its pair balanced) | true gmin completed | 140 s |
| free nodesets, corner HBT card replaced by hbt_typ (everything else at fast) | direct | 5.2 s |
| free nodesets, hbt_bcs factors with vbic_re = 1 | direct or gmin, see below | |

With the bcs factors applied one group at a time (every other factor at 1): vbic_is and vbic_ibei together, vbic_is alone, vbic_ibei alone, vbic_rcx alone and vbic_rbx alone each gave a direct operating point (6.6 to 9.2 s); vbic_re = 0.73 alone, and re, rcx and rbx together, sent it into gmin stepping. The bistable slaves, the servo loop and the CMOS loads are not the cause: the corner's emitter resistance is.

## 3 A lone transistor at the corners

One npn13G2 between ideal sources (collector at 1.3 V, emitter at 0 V, signoff's header), `op` only:

| Card and temperature | direct at Vbe | gmin stepping at Vbe |
|---|---|---|
| hbt_typ, 27 C | 0.25 V and above | 0.2 V |
| hbt_typ, 85 C; hbt_typ, -40 C; hbt_wcs, -40 C; hbt_wcs, 27 C; hbt_bcs, 27 C | 0.35 V and above (wcs at -40 C down to 0.2 V) | none in the range tried |
| hbt_bcs, 85 C, Nx = 1 and Nx = 4 | 0.48 V and above | 0.30, 0.40, 0.45 and 0.46 V |

So at the fast corner a direct operating point needs every npn13G2 at about 0.48 V of Vbe or more, where the plan (and the 0.3 V of the vbe_least row) took the 0.25 V found at tt. In every fully switched ECL pair the off device sits one signal swing under its partner: the off devices of the master hold pairs of the outer slices, whose pairs the keep-alive keeps conducting, sit at 0.40 V at the threshold bench's operating point at fast (xs0.xlat.xqm4 and its mirror images), and the divider's clocked pair at 0.36 V in the convert bench. Raising them by 80 mV to 0.48 V would take about 13 times the keep-alive current (exp(80 mV / 31 mV) at 85 C), or 80 mV less swing than the latches need, so op_convert (1 stepping at fast) and op_thresholds stay in signoff/pending.

## 4 What the threshold bench does now

Since the start values cannot give a direct operating point at fast and made its stepping four times slower, the threshold bench carries none. It solves one operating point at the balanced input and runs one sweep from there up to +0.2 V, back through zero and on to -0.2 V, in 10 mV steps (benches/thresholds.sp); the two halves are taken from that sweep, and the point where it returns to zero must agree with the first within 1 mV. Against the 2 mV sweep of the earlier bench, the 10 mV steps moved the thresholds by at most 0.05 mV and the error by at most 0.002 LSB (the sweeps of the nominal runs at tt and slow, sampled down). Nominal runs: 20 s at tt (op_stepping 1), 51 s at slow (4) and 36 s at fast (2), with LSB 50.056, 47.332 and 52.956 mV (signoff sim thresholds --samples 0, extracted slices, commit 9cc212c).

## 5 Stress bench

At ss, 3.465 V and 85 C the stress transient stopped at 0.203 ns ("Timestep too small", trouble with xdut.xfront.xclk.bn). Its operating point, with the nodesets of the older divider levels, had left the divider balanced (ap, an, bp and bn all at 3.118 V), and the time step collapsed as the divider left that state. The stress bench now holds the divider and the slaves by `.ic` and takes the convert bench's start values, as the convert bench does; every stress case then ran to the end (section "Stress" of the sign-off run named in the README).
