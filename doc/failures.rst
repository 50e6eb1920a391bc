.. ----------------------------------------------------------------------
.. failures.rst    design failures met while building HUBCAT
.. ----------------------------------------------------------------------

======================
HUBCAT design failures
======================

1 Failures and fixes
====================

Each failure below was seen while designing, with signoff sim
signoff/hubcat.toml on the bench of the block named at the corner that showed
it, and the fix was checked by rerunning that bench. The runs simulate the
schematic, except the slice layout, slice extraction and top-level entries,
whose slices are the extraction (make extract). The figures
of a fix that a row holds are those of the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - term
     - The termination measured 532 ohm a side. The rppd was drawn 2 um wide
       and 3.85 um long, about two squares, instead of 0.2 of a square.
     - w = 20 um, l = 3.58 um, 50.0 ohm at typical.
   * - bias
     - The reference transistor reached 1.74 V Vce and the helpers 2.6 V at
       3.465 V and -40 C, because the IREF node sits two cold Vbe above VSS.
     - A 4 kohm collector resistor on the reference and two diodes in each
       helper collector.
   * - bias
     - signoff stopped on the kit's Rparasitic inside a cell ("has no .subckt
       Rparasitic"), so a wire resistor could not be used as the base
       resistor of the reference.
     - A 330 ohm rppd takes its place. Wire resistance stays in the top level.
   * - preamp, latch
     - Vce above 1.5 V at 3.465 V and -40 C in the transimpedance pair and
       the latch data pairs, which sit two Vbe below their loads.
     - A diode under each load, and one diode between each summing node and
       the input-pair collectors.
   * - preamp
     - The follower sinks reached 1.64 to 1.74 V at 3.465 V, because the
       2.4 kohm protection rsil was too small.
     - 3.5 kohm (510 squares), 1.39 V at the operating point.
   * - preamp
     - The first loop-gain bench needed 0 V probe sources inside the preamp,
       an ideal source in the product.
     - The feedback strings start at the ports RFP and RFN, which the slice
       ties to OUTP and OUTN. The testbench breaks the loop at the ports.
   * - latch, clkbuf
     - The operating point stopped with "temperature limiting function
       received NaN" and fell back to gmin stepping. The kit's self-heating
       network fails in a current switch that is fully off.
     - Self-heating is off (selft = 0) in the current switches of the latches
       and the divider. Each dissipates under 0.5 mW when on.
   * - tree, converter
     - Benches with the whole front end took 10 minutes or more with the
       sparse solver and a 5 ps step limit.
     - KLU for every simulation but .noise, a 25 ps step limit, and sink
       groups without a matching role built from ten-, four-, three- or
       two-unit devices with a scaled resistor.
   * - encoder
     - Every logic 1 reached the encoder as x under d_cosim. The digital
       nodes of the wrapper were named t0 to t6 and de0 to do2, which SPICE
       takes as the analog ports T0 to T6 and DE0 to DO2, so each bridge
       drove its own input.
     - The digital nodes carry an l prefix (lt0, lde0).
   * - encoder
     - The encoder's outputs reached the analog side 1 ns late, the default
       output delay of d_cosim.
     - delay = 1 ps on the d_cosim model, as on every bridge.
   * - convert bench
     - The first codes of the record were reset values, because RST_N was
       released 1.5 ns into the run and each lane's reset synchroniser takes
       two lane cycles.
     - RST_N is released at 0.3 ns, so both lanes hold valid codes from the
       first sample after the 2 ns settling time.
   * - clkbuf
     - The stress bench found the clock input follower sinks at 1.80 V and
       the lane clock follower sinks at 1.66 V (3.465 V, -40 C), because
       rsil loses 20% of its drop when cold.
     - A diode in series with half the rsil on the input followers, and
       4.7 kohm in place of 3.5 kohm on the lane clock followers.
   * - preamp
     - The transimpedance tail sink reached 1.62 V at 3.465 V and -40 C.
     - Its protection rsil went from 370 to 500 ohm.
   * - converter
     - With the truncation tolerance of XSPICE devices raised back to 7
       (xtrtol), the transient stopped with "timestep too small" within the
       first 50 ps, in the bias helpers and later in a latch diode.
     - The default (trtol reduced to 1 while d_cosim is present) is kept,
       at the cost of a converter run of 875 s at typical with KLU (sign-off run
       named in the README).
   * - converter, tree
     - KLU lost the operating point of the tree bench at the fast corner
       ("singular matrix", gmin and source stepping failed), and of one
       threshold sample at the slow corner.
     - The sparse solver for every bench but convert, which keeps KLU for
       speed and has converged with it at typical and slow.
   * - converter, stress
     - The transient stops with "timestep too small" in a preamp input or
       transimpedance transistor, at the fast corner near 2 to 10 ns and in
       the stress bench at several corners. Raising itl4, trapezoidal
       integration and self-heating off did not remove it. Looser vntol
       (10 uV) and abstol (10 pA) let the 85 C stress run finish once.
     - Not mended. The rows stand in signoff/pending with this reason.
   * - thresholds
     - With mismatch, the operating point of the sweep needs minutes
       (gmin and source stepping fail, a transient operating point follows),
       against 40 s planned for the bench.
     - Not mended. The bench stops each run after 4 minutes, and
       threshold_error stands in signoff/pending.
   * - Makefile
     - make typ stopped before printing the codes, because signoff sim exits
       1 when a row of the bench is missed (convert_cpu).
     - The target prints the record after the simulation whatever its exit
       status, and fails only when no record was written.
   * - ecl2cmos
     - The input pair saturated (Vbc +0.7 to +0.88 V), because its collectors
       sat an hv PMOS Vsg under VCC and its bases at the latch high level.
       Emitter followers inside the cell then sat at 1.7 to 2.0 V Vce with
       their collectors on VCC.
     - The followers share one diode-connected npn13G2 as their collector,
       which brings them to 0.93 to 1.3 V Vce (e2c bench at the five
       corners and crossings, schematic).
   * - clkbuf
     - A diode between the CML tail and its sinks left the sinks at 0.09 to
       0.18 V Vce at slow and -40 C, because the tail already sits two cold
       Vbe under VCC.
     - A 0.58 V rppd shift holds the sinks between 0.44 V (slow, -40 C) and
       1.22 V (fast). The spine sinks use rppd for the same reason.
   * - clkbuf, ecl2cmos
     - With the new converters on the lane clocks, Newton iteration failed
       and gmin stepping settled the divider at its balanced point, so the
       lane clocks started metastable.
     - Nodesets on the converters' fold and comparator nodes that agree with
       the divider's nodeset.
   * - ecl2cmos
     - With followers ahead of the pair, the tail sits three cold Vbe under
       the latch high level, and its sinks ran at 0.11 to 0.34 V Vce at
       3.135 V and -40 C.
     - The third version (a folded cascode) takes the latch levels directly
       with a 2.5 kohm rppd shift under the tail, and its least sink Vce is
       0.51 V at slow (runs/2026-12-22-e2c-attempts.md).
   * - ecl2cmos
     - In the first folded-cascode try the cascode gate came from two stacked
       hv PMOS diodes. A 4 um diode has a Vsg of 1.75 V at 100 uA, so the
       gate fell to 0.13 to 0.3 V at slow and saturated the bias sink.
     - A 6 um diode with a 12 kohm rppd drop under it, which keeps the sink
       at 0.5 V at slow and under 1.5 V at fast.
   * - ecl2cmos
     - Newton iteration from zero did not find the hv PMOS diode and
       collector levels at any corner, even with an ideal VBS, so every
       operating point stepped gmin.
     - Nodesets on G1, G2, CP and CN inside the subcircuit, which ngspice
       applies to every instance. With them 0.1 V lower the e2c testbench
       lost its operating point at tt and 3.465 V, so the values sit at
       VCC - 0.8 V.
   * - ecl2cmos
     - The converter's delay stayed over 100 ps in three versions (305, 326
       and 128 ps at their worst corners). The lv devices at ss, 1.08 V and
       -40 C need about 30 ps to drive 25 fF, and the output level is set by
       the ratio of two mirrors.
     - Not mended. e2c_delay stands in signoff/pending with the third
       version's figures.
   * - preamp
     - With +178 mV at the pins the outer slices saturated their input pairs
       (Vbc +0.75 V at tt) and the fast converter stopped in xs6.xpre.xqsn1,
       because the transimpedance stage returns at most its swing over Rf
       against the full pair current.
     - Both pairs feed cascodes whose bases track the input common mode,
       anti-parallel clamp diodes hold the summing nodes, and the
       transimpedance pair sits under its own cascodes. Slice sweeps to
       +-300 mV gave 0.35 V or less of forward Vbc in the pairs at tt.
   * - preamp
     - Clamp diodes of four units cut the preamp bandwidth from 14.5 to
       6.1 GHz at tt. At zero bias their junction capacitance sits between
       two nodes that swing in antiphase, so it counts twice.
     - One-unit clamp diodes (12.6 GHz). rppd load units of 1 um width,
       because 2 um units cost another 1 GHz.
   * - preamp
     - A diode shift under the transimpedance tail left its sink at 0.18 V
       Vce at slow, where the diode drops about 0.9 V, while the tail node
       moves 0.65 V between corners.
     - A 560 ohm rppd, which keeps the sink between 0.36 and 1.45 V.
   * - latch
     - A 100 ohm master common resistor cleared the master data pair but
       raised the master follower level, which pushed the slave data pair
       to a forward Vbc of 0.43 V at slow and hot.
     - The preamp output high level was lowered by 80 mV (a shared 67 ohm
       load resistor) and the latch load diodes went to two units.
   * - regen bench
     - The transient stopped at its first step in a saturated ECL-to-CMOS
       input pair, and a trimming operating point with alterparam and reset
       lost the divider's nodeset.
     - The sources start at the decision level, which is read from the
       ladder taps within one transient, and the lane-clock converter,
       which nothing there measures, was removed.
   * - regen bench
     - ngspice extrapolates pwl() in a B source past its last point, which
       sent the bench input to -1.3 V, and misread a brace expression with
       spaces inside.
     - A final hold point at 1 s, and one brace for each term.
   * - tree
     - The rsil level shifts of both tree levels cannot hold a sink in its
       window over the rsil corners and temperature (R19).
     - rppd shifts: 220 ohm with the diode at L1 (0.66 V at 3 mA) and
       825 ohm alone at L2 (0.66 V at 0.8 mA). A diode at L2 left its sink at
       0.25 V at slow and cold. Sinks then sit between 0.42 V (slow, -40 C)
       and 1.40 V (fast, 85 C) in a front-end deck.
   * - bias
     - The beta helpers ran saturated by design (base up to 0.35 V over the
       collector at slow), and the converter stopped at 35 ps in xbias.xqhs
       with the sparse solver.
     - Both helpers share a collector fed by a follower whose base sits two
       diodes plus 70% of the remaining supply above VSS. Helper Vbc is
       -0.07 V at its worst (slow, -40 C).
   * - bias
     - The helper string first returned its current into VBQ, so the VBQ
       helper ran at less current than the VBS helper and VBS fell 9 mV
       under VBQ at fast, about 11% of the current of every VBS sink.
     - The string returns to VSS. VBQ and VBS agree within 0.3 mV.
   * - bias
     - With IREF at zero the IREF node floats, the beta helpers conduct with
       an open base and hold the VB lines near 0.5 V against the 8.4 kohm
       pull-downs. The tree sinks then carry current and see 2.45 V
       (3.465 V, 85 C). The first-cut bias does the same.
     - Not mended. The fix needs a defined path on the IREF node, at some
       cost in reference accuracy. It stands in signoff/pending.
   * - converter, thresholds
     - Every operating point of the front end still falls back to gmin
       stepping with self-heating off everywhere, and so do some points of
       the threshold sweep under mismatch (two to six times a sample). Each
       fall-back starts from a singular matrix at a node between kit
       resistors (a degeneration, load or feedback string, or a resistor's
       inner node), while the OSDI resistor model reports a terminal voltage
       beyond its vmax. Newton iteration failed from full nodesets taken
       from a converged solution too, and on a single preamp with ideal
       resistors, while the first-cut preamp and the input stage alone
       converge directly.
     - Not mended. The transient benches hold the latches decided by .ic,
       the threshold sweep holds them by weak pulls and runs with KLU (30 to
       110 s a sample), and op_convert and op_thresholds stand in
       signoff/pending. Three further attempts are recorded in the
       operating-point record of 2026-12-22 under runs/ (schematic, tt):
       holding every node of a one-slice deck by .ic still steps gmin, ideal
       resistors in place of the kit's still step gmin, and the
       anti-parallel summing clamp alone stops the direct iteration of a
       lone preamp (20 to 50 ohm in series with each diode cure that deck,
       not the overdriven slice). The same record shows the cause: one
       npn13G2 with its Vbe under about 0.25 V reaches no direct operating
       point even alone between ideal sources, and the clamp's reversed
       diode and the hold pairs of tracking latches sit there. Keep-alive
       tail currents and a clamp with forward-biased junctions would remove
       them, at the cost of a new slice layout.
   * - stress bench
     - At ff, bcs, 3.465 V and -40 C the operating point of the whole
       converter fails dynamic and true gmin stepping and source stepping,
       with nodesets and with .ic on the latches alike. The same deck reaches
       its operating point at every other corner and temperature.
     - Not mended. vce_stress and vbc_clock stand in signoff/pending. The
       bench's time-out went from 20 to 15 minutes, because a 5 ns transient
       at 3.465 V took up to 8 CPU minutes on a loaded machine.
   * - preamp
     - Sink units of 50 uA on the VBQ line run at half the density of the
       bias unit, so their Vbe sits VT ln 2 lower. With an all-rppd emitter
       resistor that PTAT term raised the pair currents 4.5% at 85 C and
       took the input cascodes to 0.437 V of forward Vbc at slow and hot.
     - A quarter of each emitter resistor is rsil, whose tempco cancels the
       term. The unit carries 49.9 to 53.0 uA over the corners and
       crossings.
   * - headroom bench
     - After the sink units changed, the bench read the drop across the
       unit's whole emitter string against the 505 ohm bias resistor and
       printed a current ratio of 1.29 where the true one was 1.0065.
     - The bench reads the rppd part alone and scales it by the rppd
       resistance ratio (0.498). It prints 1.002 at slow.
   * - latch
     - The master data pairs saw 0.47 to 0.51 V of forward Vbc for a few ps
       at each clock edge, when the shared tail node dipped and pulled the
       load diodes' cathodes with it.
     - Load diodes of Nx = 4 and 10 fF cap_cmim from each load node to VCC
       held the nodes through the edge in the slice harness (0.30 to
       0.38 V), but the converter at slow still gave 0.416 V in the outer
       master data pairs. With 20 fF the converter gives 0.387 V in
       operation at slow (signoff sim convert, schematic). Regeneration at
       slow went from 44 ps to 63 ps.
   * - clkbuf
     - The sinks under the lane clock followers reached 0.229 V of Vce at
       ss, 3.135 V and -40 C with the input common mode at its low edge
       (stress bench), under the 0.25 V that every sink is held to. Their
       level shift of 0.53 V in rppd and one diode left too little room once
       both Vbe grow cold.
     - Not mended. An rppd of 1.47 instead of 1.78 kohm lifted these sinks
       to 0.327 V (1.42 V at ff, 3.465 V and 85 C), and the master tail
       sinks of the latches then set the row at 0.235 V, where the tail
       node dips at each clock crossing (0.317 V between crossings). With
       that change the converter transient at fast stopped at 2.27 ns
       with a time step too small at the preamp output of slice 0, where
       no device was near saturation, so the change was taken back. The
       row stands in signoff/pending.
   * - preamp bench
     - At fast the return ratio of the Cherry Hooper loop is 0.996 at low
       frequency with a single pole near 3 GHz, so it never crosses 1 and
       the phase margin measure stopped with an error.
     - A loop whose gain stays at or under 1 over the whole sweep has no
       gain crossover, and no added phase lag can take it to -1. The
       measure gives 180 degrees there, and takes the least margin where
       the gain crosses 1 more than once.
   * - e2c bench
     - With the 20 fF latch capacitors the bench lost its operating point at
       fast, 3.465 V and 85 C in the third of its three clock swings. The
       seven load latches started from their balanced points, and the
       divider nodesets were those of the first cut.
     - The divider nodesets take the split it keeps in the run (0.32 V).
       Nodesets that also held the seven load latches at their decision made
       the run at tt and 3.465 V fall through every stepping method, so the
       latches start from Newton iteration alone.
   * - power and stress benches
     - The 5 ns transients passed their time-outs in the sign-off run (power
       at tt after 30 minutes, stress at ff, 3.465 V and 85 C after 15),
       with the sparse solver and the truncation tolerance that d_cosim
       sets. The stress run alone took more than 12 minutes there.
     - KLU and xtrtol = 7, as in the converter bench. Power takes 1 CPU
       minute at tt, and the stress run at ff and 85 C 1.3 minutes for
       both of its common-mode edges. On the extracted slices that stress
       run reaches no operating point (every stepping method and the
       transient fallback fail at the bias reference, which is forward
       active), and vce_stress stands in signoff/pending.
   * - slice layout
     - The first floorplan, with each block's devices packed in rows of
       their kind, put 60 fF of wiring on the summing node xpre.suma and
       9 fF between suma and sumb. The extracted preamp bandwidth fell from
       11.3 GHz (schematic) to 5.1 GHz, and dropping only the summing nodes'
       capacitance restored 11.7 GHz (slice gain bench at tt).
     - The cascodes, the transimpedance pair, the clamps and the loads are
       placed in rows centred on the summing nodes, with the load strings
       mirrored so that their summing ends meet, and every signal and latch
       net keeps an empty track or trunk column beside it. The extracted
       bandwidth is 8.7 GHz, with 23 fF on suma.
   * - slice layout
     - signoff extract merges parallel npn13G2 units into one device (the
       eight units of each input pair into one of Nx = 8), which would take
       one mismatch draw in place of eight, and writes no selft, so the
       kit's thermal node returns NaN.
     - layout/extracted.py splits each merged device back into the
       schematic's units and adds selft = 0 to every npn13G2. The result is
       the slice's own extraction (extracted = "path").
   * - slice extraction
     - The tree bench on seven extracted slices stayed in dynamic gmin
       stepping for more than 12 minutes (singular matrix at a load-string
       node), against 45 s on the schematic. Magic gives each of the 179
       resistor bodies a net of its own, tied to ground by 1e15 ohm.
     - The bodies are taken as VSS in the simulated netlist, so their
       coupling becomes capacitance to ground on the nets around them, and
       couplings under 0.1 fF are moved to ground at both ends. The bench
       takes 55 s, with the same gmin stepping as the schematic.
   * - slice layout
     - A compact latch floorplan, with the master's and the slave's
       transistors below and above one row of their loads and capacitors,
       cut the extracted regeneration time to 103 ps at slow and 93 ps at
       fast (from 126.6 and 119.3 ps). The regen bench's operating point at
       tt then failed dynamic and true gmin stepping and source stepping,
       and the transient operating point ended in NaN from the bias. The DC
       circuit is the same, and a second arrangement of the row failed in
       the same way.
     - Not mended. The latch keeps the rows of the first floorplan, whose
       regen bench converges at every corner (120.6 ps at tt).
   * - top level
     - The level-1 and clock spine resistances of spice/hubcat.sp assume
       25 um a slice, while the drawn slice is 120.1 um wide. At the drawn
       pitch (5.3 ohm a level-1 segment, 2.6 ohm a clock segment) the
       converter's operating point at tt on the extracted slices fell
       through gmin and source stepping, and the transient operating point
       stopped at the bias reference. The same deck with the 25 um values
       converges by true gmin stepping.
     - Not mended. The 25 um values stay, and the spine estimate stands in
       signoff/pending until the operating points converge without
       stepping. Seen in the sign-off run of commit f1f8ebe, and the same
       convert and power runs converged with the 25 um values.
   * - model
     - With ideal comparators at one sampling delay, the model's ENOB was
       0.27 to 0.36 bit above the transistors' (3.05 against 2.69 at tt).
       The preamp and master lag the input after overload, which compresses
       the codes by about 7.5% at 968.75 MHz, while the small-signal tree
       and master responses are nearly flat there.
     - A first-order comparator lag, taken from the delay search repeated
       from a deeper overload, brought tt to 0.103 bit and fast to 0.014 bit.
       Slow still missed with 0.313 bit (model attempts record of
       2026-12-22 under runs/). On the revised slice the clean-clone
       .ci/run of commit c89feae met the row at every corner (0.053 to
       0.112 bit, model on block runs of the extracted slice), and it has
       left signoff/pending.
   * - encoder flow
     - With the stock synthesis script tuned for speed, the raw-to-Gray
       paths ending in an or3_1 missed setup by 4 to 20 ps at the slow
       Liberty corner.
     - The flow maps with ABC_AREA = 1, and MATCH_CELL_FOOTPRINT = 0 lets
       the resizer use stronger cells. Setup slack is +0.0121 ns at slow in
       the sign-off run of commit 1e77c64.
   * - latch, clkbuf
     - Each clock pair steered its whole tail, so the pair it turned off had
       a floating emitter node. At the stress bench's first point (ss,
       3.135 V, -40 C) the off hold and data transistors of every latch sat
       at 0.240 V of Vbe, where a lone npn13G2 reaches no direct operating
       point in ngspice.
     - An rppd between the data-pair and hold-pair emitter nodes of each
       latch (5 kohm) and of each divider latch (3.9 kohm). The off pair takes
       VT ln(Ion/Ik) across it, 6 to 28 uA, with no sink of its own. The
       least latch or clock-buffer Vbe at an operating point is now 0.40 V
       (stress, ff, 3.465 V, 85 C, latch attempts record of 2026-12-23).
   * - latch
     - Regeneration took 150.9 ps on the centre slice at ss, 3.135 V and
       85 C (152.1 ps on the clock spine), because the slave's 500 ohm loads
       carried 20 fF capacitors besides some 19 fF of extracted wire.
     - The slave capacitors were removed after its data pair's forward Vbc
       was checked (0.359 V at most in the stress bench, ss, -40 C). The worse
       slice now takes 105.9 ps there (extracted slice).
   * - clkbuf
     - sink_vce_cold gave 0.230 V in the lane-clock follower sinks. With
       those lifted, the master tail sinks set 0.235 V at each clock
       crossing, then the master follower sinks 0.227 V and the clock input
       follower sinks 0.259 V.
     - Lane-clock follower shift 1.44 kohm (from 1.78), CML driver swing
       0.2 V a side (from 0.3), which lifts the crossing, master follower
       shift 1.47 kohm (from 1.73) and clock input follower shift 1.6 kohm
       (from 1.78). The row reads 0.275 V, set by the master tails.
   * - regen bench
     - The row read the outer slice alone though the centre slice was the
       slower one at slow, and the two slices were clocked by the clock
       buffer with no spine.
     - Both slices hang on the converter's clock spine with the other five
       slices as loads, each timed from its own clock, and the row reads the
       slower. The seven slices took 524 s of CPU at tt with the sparse
       solver, so the bench uses KLU (133 s).
   * - preamp
     - The zero-biased diode pair between the summing nodes needed about
       0.8 V to conduct, so at -1 dBFS the summing nodes swung 0.45 V on the
       centre slice and 0.8 V on the outer ones, and the crossing delay
       grew with the overdrive (design review, R26).
     - Forward-biased catches on each summing node (a follower from VCC
       down, a diode into a followed rail up), about 4 uA each at balance,
       with both lines referred to the summing nodes' common mode by a
       servo. The overload bench gives 0.151 to 0.173 V of swing at the
       three corners (slice overload attempts record of 2026-12-23 under
       runs/).
   * - preamp
     - With the servo pair undegenerated, two slices with their latches at
       fast fell through every stepping method into the transient operating
       point, which did not finish. The same deck with an ideal servo
       converged after dynamic gmin stepping.
     - 1.5 kohm emitter resistors on the servo pair, which lower its loop
       gain. The overload bench then converges at every corner.
   * - preamp
     - The catches cost the slice 1.5 dB of gain, and slice_gain fell to
       11.86 dB at fast on the extraction.
     - The averaging pair went from 10 to 15 kohm a side and Rf from 2.4 to
       2.6 kohm, for 12.41 dB at fast. Rf at 2.8 kohm gave 13.08 dB but
       0.8 ps more delay spread at tt (schematic).
   * - slice layout
     - The clamp's 10 to 18 kohm resistors, each drawn as one rppd up to
       68 um long, set the height of their rows, and the slice grew to
       62,565 um2 against the 60,000 um2 of slice_area.
     - Each is a string of rppd units no longer than 14.5 um, which pack
       with the other resistors. The slice measures 55,356 um2.
   * - preamp
     - With Rf back at 2.4 kohm beside the catches (third overload attempt),
       the preamp bench's operating point at fast did not finish within
       10 minutes.
     - Rf stays at 2.6 kohm.
   * - thresholds bench
     - Every threshold run lost in the sign-off run stopped at the first
       sweep point, vhalf = -0.2 V, where the outer slices are in full-scale
       overload. A DC sweep solves its first point as an operating point.
     - Two half-sweeps from the balanced input outward (0 to +0.2 V and 0
       to -0.2 V), joined at zero by the post, which fails when a half is
       missing, stops short of its end or does not meet the other at zero.
       The nominal sweep then gave its thresholds at tt, slow and fast.
   * - thresholds bench
     - With the half-sweeps, mismatch sample 2 at tt still lost its
       operating point at vhalf = 0. Dynamic and true gmin stepping and
       source stepping failed, and the transient operating point ended in
       NaN at the bias reference. The DC solution leaves the slaves
       balanced, since a 100 kohm pull moves a slave output by about 1 mV
       through its follower.
     - Not mended. Nodesets on the slave outputs, loads, load diodes and
       hold tails and on the divider's loads, at an operating point held
       decided by .ic at slow, tt and fast (benches/nodesets.py), save that
       sample, and the nominal sweep at fast then loses its operating point
       in the same way. Nodesets on every npn13G2 terminal also saved the
       sample, but took the nominal operating point at tt from 52 s to
       138 s, and nodesets on the divider's emitters and tails cost sample 2
       at fast its operating point. The cause is the circuit's off and
       reverse-biased npn13G2 (operating-point attempts record of
       2026-12-22 under runs/), and op_thresholds and threshold_error stand
       in signoff/pending.
   * - thresholds bench
     - Nodesets taken from every node of a converged solution stopped the
       run before its first iteration with the KLU solver ("KLU mode cannot
       create a new element", then "out of memory"). The nodes that only
       kit resistors and sources reach (the source common mode, the ladder's
       inner nodes, the divider's load tops) have no matrix entry of their
       own.
     - Nodesets go on npn13G2 terminals alone.
   * - convert bench
     - start_split read the slave and divider splits at the first time
       point, where the .ic lines still hold them, so it printed the .ic
       split (320 mV) whatever the latches did.
     - The split is read at 0.2 ns, after the .ic is released and before
       the first falling clock edge.
   * - bias bench
     - The bench loaded VBQ with 370 sink units and VBS with 360, where the
       converter hangs 543 units on VBQ and 289 on VBS, so the loop's phase
       margin was taken with two thirds of its VBQ load.
     - Kit sinks with m in groups of the converter's own device sizes and
       emitter resistors, with the count of each group and its source in
       the bench. The margin is 81.4 degrees at tt, 82.6 at slow and 79.1
       at fast (83.3, 84.3 and 81.6 with the old loads).
   * - ecl2cmos
     - The delay was 130.7 ps at fast on the falling edge. 100 ps after the
       input crossing the pull-up XMPO still carried 0.6 mA against 0.75 mA
       in the pull-down, because PD had risen only from 0.46 V to 0.62 V.
     - The PD mirror is 4 and 8 um in place of 6 and 12 um, which gives
       118.0 ps at fast on the falling edge and 117.1 ps at slow on the
       rising edge (e2c bench, commit 56ec59f).
       Every other change at PD moved the miss from one edge to the other
       (ECL-to-CMOS attempts record of 2026-12-22 under runs/), and
       e2c_delay stands in signoff/pending.
   * - preamp
     - The first servo of the summing clamp drove its output pair's
       collector from an 18 kohm load to the rail follower's base, which
       the loop holds one Vbe over catchlo and so level with the pair's
       base (0.10 V of Vcb at tt). The pair sat at the edge of quasi
       saturation, and the stress bench then gave 2.74 V of Vce on the
       other side of the pair, whose collector was on VCC (ss, 3.465 V,
       -40 C), with 1.7 to 1.9 V on the rail follower.
     - Both pair collectors sit 0.5 V under VCC on rppd loads, SVI is
       taken 0.5 V down again by a 5 kohm shift with a 100 uA sink, and the
       rail follower has a collector diode. The pair keeps 0.5 V of reverse
       Vbc and every Vce stays under 1.5 V.
   * - preamp testbench
     - The first loop measure of the servo put its voltage and current
       injections in two copies at once. The servo moves the common mode,
       which reached the other copy through the shared VB lines, and the
       return ratio came out near -1 from 40 MHz to 1 GHz although a
       current kick into the closed loop settled without ringing.
     - The two injections run as two AC analyses of one copy (alter of the
       AC magnitudes). The servo then shows one dominant pole and 89 to
       110 degrees of margin.
   * - preamp testbench
     - At fast the operating point of the four-copy testbench stayed in
       true gmin stepping for over 10 minutes. Every npn13G2 had 0.6 V of
       Vbe or more at the converged point of one copy, so no device was
       off, and small changes elsewhere (a dangling resistor) moved the
       outcome.
     - Start values on the clamp's stack, servo and rail nodes of each copy.
       The operating point then completes by dynamic gmin stepping at fast
       and directly at tt and slow.
   * - convert and stress benches
     - The npn13G2 save list, expanded from one variable into one save and
       one write command of about 36,000 characters, was cut by ngspice, so
       the last 108 nodes were missing from the raw file and every
       forward-Vbc and Vce scan failed. A save command after a sourced
       script also replaces the script's saves.
     - The save script holds one save command per 16 nodes, the decks
       write every saved vector, and the convert deck names its own nodes
       before it sources the script.
   * - convert bench
     - With every npn13G2 at 0.43 V of Vbe or more at the operating point,
       Newton iteration still failed and the operating point fell back to
       gmin stepping at every corner (60 to 100 s of the run).
     - Start values for every named npn13G2 terminal from the held
       operating point at slow, tt and fast (benches/convert_nodesets.sp,
       written by benches/nodesets.py).
   * - preamp summing clamp servo
     - With 2.5 kohm collector loads the servo pair reached 1.504 V of Vce
       at 3.465 V and -40 C (XQVA at fast, XQVB at slow), against 1.5 V.
     - 3 kohm units (0.6 V under VCC) on both collectors, and the level
       shift to the rail follower cut from 0.5 to 0.3 V, so that the rail
       stays where it was. The stress runs then give at most 1.456 V
       (signoff sim stress at every corner and temperature, extracted
       slices, commit 9cc212c).
   * - stress bench
     - At ss, 3.465 V and 85 C the transient stopped at 0.203 ns with
       "Timestep too small" at the divider. The bench's nodesets still
       carried the divider levels of the older clock buffer, and its
       operating point left the divider balanced (all four outputs at
       3.118 V); the step collapsed as the divider left that state.
     - The stress bench holds the divider and the slaves by .ic through the
       operating point and takes the convert bench's start values, as the
       convert bench does.
   * - threshold bench
     - Start values for every named npn13G2 terminal did not give a direct
       operating point at slow or fast, and at fast made the true gmin
       stepping four times slower (150 s against 37 s without them). At ff
       and 85 C the kit's npn13G2 needs about 0.48 V of Vbe for a direct
       operating point even alone, and the off device of a switched pair
       sits near 0.40 V (runs/2026-12-23-operating-point-attempts.md).
     - No start values; one operating point at the balanced input, and one
       sweep up to +0.2 V, back through zero and down to -0.2 V in 10 mV
       steps, from which both halves are taken.
   * - tree bench
     - With the revised slice the seven-slice operating point stopped in
       dynamic gmin stepping at tt and slow under the sparse solver ("Pivot
       ... not found") and passed the 30-minute time-out in the clean-clone
       run of commit 3cb631d; with KLU alone the planted follower fault
       reached no operating point at fast, so the fault could not fail its
       row.
     - KLU and start values on the clamp, servo and rail nodes of every
       slice. signoff sim tree then gave 17.1 to 22.7 GHz, and the planted
       fault 1.24 to 1.59 GHz at every corner.
   * - power bench
     - The transient operating point failed at tt (timestep too small) in
       the clean-clone run of commit 3cb631d.
     - Not mended; hubcat:spec:power stands in signoff/pending.
