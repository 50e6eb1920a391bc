# Operating-point attempts

The plan asks that Newton iteration reach every bench's operating point directly, with no gmin or source stepping in any log, at every corner and sample. In the sign-off runs every operating point of the front end falls back to dynamic gmin stepping once or twice, and some threshold samples and the stress run at ff, 3.465 V and 85 C fall through every stepping method (rows op_convert, op_thresholds, threshold_error, threshold_lsb, vce_stress and vbc_clock in signoff/pending). This record gives three attempts on that fault and the cause that the fourth section isolates. Every figure below comes from the schematic at tt, 3.3 V and 27 C in plain ngspice with signoff's start-up file and header (`.option reltol=1e-4 method=gear vntol=1e-5 abstol=1e-11`), on commit 7571f0f. The decks were cut from the convert testbench as written by `signoff sim signoff/hubcat.toml convert --corner tt --schematic`, in a scratch folder that is not committed. "gmin" counts the log lines that start or end a stepping method: 2 is one stepping run that completed, 4 is a dynamic run that failed and a true gmin run that completed.

Three decks were used:

- convert-op: the whole convert testbench with its `.control` part cut to `tran 5p 10p`, so that only the operating point with its `.ic` lines is solved (22 to 29 s).
- preamp-op: bias, one level-2 follower and one preamp with its feedback closed, the input at VCC - 0.88 V through 50 ohm and both references at VCC - 1.8 V, `op` only (0.4 s), cut from the preamp testbench. The same deck with the ladder and the references on T0 behaves alike (gmin 2).
- slice-op: hubcat_front with slice 0 alone (the level-1 tree, bias, ladder, clock buffer and terminations stay), the input at its common mode, CKP held above CKN (masters in track), the slave outputs and the divider held by the convert testbench's `.ic` lines, KLU, `tran 5p 10p` (0.5 to 1.3 s). Slice 0 compares against T-3 and T+3, so its preamp is overdriven by 150 mV at the operating point.

| Deck | As committed | Notes |
|---|---|---|
| convert-op | gmin 4 | first singular matrix at xdut.xfront.xs2.xpre.fbb1, a node of the feedback string |
| preamp-op | gmin 2 | no singular matrix; the direct iteration stops at its limit (itl1 = 1000 fails in the same way) |
| slice-op | gmin 2 | singular matrix at the inner node of a master load resistor (xs0.xlat.xrmn) |
| slice-op, slice 0 on T0 and T0 | gmin 0 | the same deck with the preamp balanced converges directly |
| slice-op, latch removed | gmin 0 | preamp outputs open |
| slice-op, preamp removed | gmin 0 | latch inputs on fixed sources |

## 1 Full start values

A converged operating point of slice-op (by gmin stepping) gave the voltage of every node of the netlist, 1033 nodes outside the devices. With all of them as `.nodeset` lines (sparse solver, since KLU refuses nodesets on some nodes) the operating point still stepped gmin (2) and took 12 s. With all of them as `.ic` lines, which hold every node of the netlist during the operating point, it stepped gmin as well (2, 13 s). The remaining unknowns are then the devices' own inner nodes (the internal collector and substrate nodes of each npn13G2, the contact nodes i1 and i2 of each kit resistor), which ngspice does not let a `.ic` or `.nodeset` name: the 938 lines naming them were ignored with a warning. The same `.ic` deck with ideal resistors in place of the kit's rppd and rsil also stepped gmin (2, 6 s). Start values alone therefore do not give a direct operating point on this netlist.

## 2 Ideal resistors

To see whether the OSDI resistor model causes the fall-back (its log reports V(i1,c) above its vmax in the iterations before each singular matrix), every one of the 256 kit resistors of convert-op was replaced by an ideal resistor of about its nominal value. The operating point still failed dynamic gmin stepping and completed by true gmin stepping (gmin 4), with no singular matrix reported, in 21 s. The resistor model sends the iteration into singular matrices, but the direct iteration fails without it as well.

## 3 Summing clamp and junction-only nodes

Preamp-op converged directly (gmin 0) with the anti-parallel summing clamp (XDKA, XDKB) removed, with one of its two diodes removed, with ideal junction diodes in its place, or with 20 to 50 ohm in series with each clamp diode; it did not with 1 or 5 ohm. Two npn13G2 diodes straight across the summing nodes are the cause in that deck. In slice-op and convert-op the same 50 ohm clamp resistors were not enough, nor were paths added at the nodes that only junctions reach (ideal resistors and current sources, as probes, not as design):

| Change, in slice-op unless named | gmin |
|---|---|
| 50 ohm in series with each clamp diode | 2 |
| the same, with 20 uA drawn from each transimpedance cascode emitter (tiapd, tiand), which the overload turns off at the operating point | 2 |
| the same, with 20 kohm across each of the four latch load diodes as well | 4 |
| the same, with 20 kohm across every diode-connected npn13G2 of the front end (30) instead | 2 |
| the same, with 10 uA drawn from each latch load-diode emitter instead | ngspice crashed (segmentation fault) after a singular matrix at xs0.xpre.degsig7 |
| 50 ohm in series with each clamp diode, in convert-op | 4 (singular matrix at xs1.xlat.xrmn) |
| the same, with 20 kohm across every diode-connected npn13G2, in convert-op | 4 |

The series clamp resistors change the overload behaviour that R17 rests on and the drawn slice, so they were not taken into the design.

## 4 A lone transistor

Since holding every node did not help, each of the 216 npn13G2 of slice-op was placed alone between three ideal voltage sources at its terminal voltages from the converged slice-op solution (tt header, `op` only). The 216 together stepped gmin (2). Each alone converged directly, except the summing clamp diode xs0.xpre.xdka (collector and base at 2.104 V, emitter at 2.515 V, so 0.41 V of reverse bias). A sweep of one npn13G2 between ideal sources (base at 2.0 V, collector at 2.5 V) then gave the table below, where 2 means that the direct iteration failed and gmin stepping completed, and 0 a direct operating point.

| Nx | Vbe -0.4 V | 0 V | 0.1 V | 0.2 V | 0.25 V | 0.3 V | 0.4 V |
|---|---|---|---|---|---|---|---|
| 1 | 2 | 2 | 2 | 2 | 0 | 0 | 0 |
| 2 | 2 | 0 | 2 | 0 | 0 | 0 | 0 |
| 3 | 0 | 2 | 0 | 0 | 0 | 0 | 0 |
| 4, 6, 8, 10 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1, hbt wcs | 2 | 2 | 2 | 0 | 0 | 0 | 0 |
| 1, hbt bcs | 2 | 2 | 2 | 2 | 0 | 2 | 0 |

The collector voltage does not matter (Vbc from -1.5 to +0.2 V gave the same row at Nx = 1), nor do the default tolerances, itl1 = 1000, a larger abstol or gmin, or selft. In a copy of the kit's npn13G2 subcircuit (outside the project) the lone device at Vbe = 0 converged directly once any one of rci, vo, hrcf, ver, ibei or avc2 was removed from the model card, and not when any other single parameter was removed; rci, vo and hrcf make up the model's quasi-saturation (epi collector) part.

So an npn13G2 biased off, or reverse biased, at the operating point stops ngspice's direct iteration in this kit, whatever surrounds it. Every ECL stage has such devices: the anti-parallel summing clamp always holds one diode in reverse, and the hold pair of a tracking master latch (no tail current) sat at 0.245 V of Vbe in slice-op with the 50 ohm clamp resistors (xs0.xlat.xqm4, and xqs2 in the slave). A direct operating point therefore needs every npn13G2 at 0.3 V of Vbe or more at the operating point at every corner: a small keep-alive current in every switched tail and a summing clamp whose junctions stay forward biased. That is a change to the preamp and the latch, and so to the drawn slice, and it was not made here.

Two probes in slice-op support this. With the summing clamp removed and 5 uA drawn by ideal current sources from each of the latch's four tail nodes, no npn13G2 sat under 0.3 V of Vbe at the converged operating point, and every one of them converged directly when placed alone at its terminal voltages; the deck itself still stepped gmin (4), but with `.nodeset` lines for every node from that solution it converged directly (gmin 0, 0.56 s). With the clamp removed alone and the same nodesets it also converged directly (0.48 s), while the committed slice with the same nodesets did not (gmin 4, 24.6 s). A clamp whose junctions stay forward biased and nodesets from a converged solution, generated and committed with their generator, are therefore the likely way to a direct operating point.

## Outcome

op_convert and op_thresholds stay in signoff/pending after these three attempts, and with them the rows whose runs lose their operating point (threshold_error at 9 of 90 samples, threshold_lsb at tt, vce_stress and vbc_clock at ff, 3.465 V and 85 C). The cause is the kit's transistor model in ngspice: one npn13G2 biased off reaches no direct operating point even alone (section 4), and every operating point of the front end holds such devices. The next step is keep-alive currents in the switched tails and a summing clamp that keeps its junctions forward biased, drawn into the slice, with every bench rerun.
