.. ----------------------------------------------------------------------
.. design_review.rst    review findings of the HUBCAT plan
.. ----------------------------------------------------------------------

==========================
HUBCAT design review table
==========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second reading of the plan added R13 to R16, a
review of the first-cut circuit against its netlists and sign-off logs added
R17 to R24, a review of the drawn converter added R25 to R31, and a review of
the datasheet added R32. The table gives each failing case, its severity, the
fix and the test or run that covers it. A row that is not measured yet is
marked pending, and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - A CMOS divide-by-2 and encoding ahead of the lane registers miss the
       2 GHz timing at the slow Liberty corner, and a flow timed at 1 GHz hides it.
     - The clock is divided in ECL (clkbuf). Both lane clocks pass ecl2cmos
       cells equal to the bit cells, the raw bits are registered first and
       encoding has the whole lane cycle.
     - lane_capture row (convert.capture_margin_ps, every corner); flow_setup
       and flow_hold rows (benches/flow.sh, input delays from the raw-bit
       window of the convert runs), met with +0.0121 and +0.109 ns in the
       sign-off run of commit 1e77c64
   * - R2
     - high
     - Single instances of matched devices give 6.4 mV of threshold sigma and
       a worst threshold near 0.35 LSB over 210 draws.
     - Six instances for each L2 follower and input-pair transistor, four for
       each degeneration and load resistor, three for each tail sink.
     - threshold_error row, 30 samples at each corner
   * - R3
     - high
     - At the fast corner a 0.5 V rppd sink drop leaves an L2 sink at 1.54 V.
     - Density 0.07 to 0.13 mA a unit, common-mode window of 25 mV, rsil
       series drops of at least 0.6 V at bcs and 85 C.
     - vce_stress row at 3.465 V, -40 C and 85 C; make crossings at both
       common-mode edges and +3 dBFS
   * - R4
     - high
     - An npn pair with its collectors on VDD needs its base in a 20 mV window
       that moves between corners, so bits stick at one corner.
     - The crossing is made in current, through sg13_hv_pmos mirrors into the
       VDD domain.
     - e2c_high, e2c_low and e2c_delay rows at every corner; function row
   * - R5
     - medium
     - A driver into a floating 100 ohm termination gives VCC - 0.2 V of
       common mode, which the input cannot take.
     - Each pin is terminated by 50 ohm to VCC; bench sources sit at VCC - 0.2 V.
     - convert and stress benches use that source
   * - R6
     - medium
     - A degeneration drop in series with the tail leaves the signal-pair sink
       at 0.26 V at the slow corner.
     - Split tails with the degeneration resistor between the emitters.
     - tail_current row at the slow corner
   * - R7
     - medium
     - Without IREF every sink base floats and the tree sinks see BVceo.
     - VB pull-down resistors, and a 670 kohm pull-down on the IREF node that
       keeps the beta helpers from conducting by avalanche with an open
       base; IREF is applied with VCC.
     - make crossings (stress and headroom with IREF at zero, fast and
       -40 C; bias at 85 C); the converter at 85 C is pending
   * - R8
     - medium
     - Converter-length runs and threshold sweeps exceed the CI aim.
     - The converter starts from its operating point and stops at 38 ns.
       Power and stress take 5 ns windows, and the thresholds bench is one
       DC sweep with a 4-minute budget.
     - convert_cpu row (pending: 282.2 to 378.4 s in the clean-clone .ci/run
       of commit c89feae, 634.3 s at slow on a loaded machine); .ci/run
       prints its wall and CPU time
   * - R9
     - medium
     - A model without the clock path's delay samples at another phase and
       uses up to 0.14 bit of the 0.2-bit agreement.
     - One pin-referred sampling delay from block simulations.
     - model_agreement row (benches/model.py): 0.053 to 0.112 bit, worst at
       fast, in the clean-clone .ci/run of commit c89feae (model on block
       runs of the extracted slice); 0.313 bit at slow in the sign-off run
       of commit 1e77c64, before the slice revision
   * - R10
     - medium
     - The LSB is 5% large at 3.465 V, so the 2.8-bit stretch is not
       reached at the fast corner.
     - None. The binding row keeps its margin and the stretch is printed.
     - enob_stretch row, printed
   * - R11
     - low
     - Taps at whole LSB steps place the thresholds at 100 mV spacing.
     - Seven taps at m x LSB/2, m = -3 to 3.
     - thresholds row and threshold_lsb row
   * - R12
     - low
     - A 40 ns run ends before the 64th code reaches the lanes.
     - The run lasts to the last lane output plus margin, and the bench fails
       on fewer than 64 codes.
     - convert bench (record_length row)
   * - R13
     - high
     - An hv PMOS mirror output on an lv NMOS drain pulls the node to VCC
       when the NMOS turns off, beyond the lv oxide rating.
     - Both folded currents end in diode-connected NMOS, whose mirrors switch
       a load fed from VDD only.
     - lv_voltage row at VCC 3.465 V
   * - R14
     - medium
     - The beta-helper bias loop is a feedback amplifier with no stability row.
     - A cap_cmim at the IREF node compensates the loop.
     - bias_stability row, full VB load, IREF source of 0 and 1 pF
       (81 to 84 degrees at the three corners, schematic, in the run named in the README)
   * - R15
     - medium
     - D_ODD changes on the LANE_CLK edge at which a user would capture it.
     - D_ODD is retimed to the even lane clock, so both buses change after
       the LANE_CLK rising edge. D_ODD holds the later sample.
     - convert bench reads both buses at one LANE_CLK phase; flow output
       constraint pending
   * - R16
     - medium
     - With the record aligned freely, an inverted converter passes the
       near-Nyquist record, and a threshold fit passes a negative slope.
     - Polarity and latency are stated and fixed in the convert bench. The
       threshold fit fails on a negative slope.
     - function rows with fixed latency; threshold_lsb row
   * - R17
     - high
     - At the -1 dBFS peak the outer slices saturate their input pairs (Vbc
       +0.75 V at tt), and the fast converter stops in xs6.xpre.xqsn1. The
       clock buffer's CML driver saturates at a 0.6 V p-p clock.
     - Both preamp pairs feed cascodes whose bases track the input common
       mode, anti-parallel clamp diodes hold the summing nodes, and the
       transimpedance pair sits under cascodes. The CML driver bases sit
       0.15 V under the input followers.
     - vbc_convert row (largest forward Vbc of a switching or signal npn13G2
       over the converter transient, every corner), vbc_clock row (stress
       bench, 0.6 V p-p clock, 3.465 V at -40 C and 85 C), function and enob
       at fast; at +3 dBFS, ff and -40 C the top slice's transimpedance pair
       reaches 0.414 V (runs/2026-12-22-crossings-plus3.md, pending)
   * - R18
     - high
     - Threshold mismatch of 4.0 mV rms at slice 3 and 5.7 mV at the outer
       slices, against 3.2 mV, from the tail sinks and the summing loads.
     - Summing loads of sixteen units a side, then eight 50 uA sink units a
       side with an rppd and rsil emitter resistor, eight pair instances a
       side and eight degeneration units. The three attempts are kept in
       runs/2026-12-22-threshold-attempts.md (third attempt 0.142 LSB worst
       at tt and 0.188 LSB at fast over 30 samples, schematic). On the
       extracted slices the sign-off run gave 0.203, 0.165 and 0.235 LSB at
       tt, slow and fast over the 81 samples that reached an operating
       point.
     - threshold_error row, 30 samples at each corner; make mismatch prints
       the contribution of each device group (benches/mismatch.py, record
       runs/2026-12-22-mismatch.md: tail sinks 1.1 to 4.4 mV, each pair 0.9
       to 2.7 mV, summing loads under 0.8 mV at tt over four or five samples)
   * - R19
     - high
     - rsil level shifts leave sinks at 1.55 to 1.63 V at fast and -40 C and
       at 0.06 V at slow and 85 C.
     - Every level shift in series with a sink is made of diodes or rppd.
     - vce_stress row at 3.465 V, -40 C and 85 C; sink_vce row (least sink
       Vce at slow, 85 C, input common mode at its low edge) and sink_vce_cold
       row (the same at -40 C, 0.234 V against 0.25 V, pending)
   * - R20
     - high
     - The ECL-to-CMOS input pair saturates (Vbc +0.7 to +0.88 V), which
       sets 163 to 305 ps of delay.
     - A folded cascode takes the latch levels directly, and the output is
       driven in current. Three versions are recorded in
       runs/2026-12-22-e2c-attempts.md.
     - e2c_delay, e2c_high, e2c_low and lv_voltage rows at every corner;
       vbc_convert row
   * - R21
     - medium
     - The converter takes 875 to 1245 s at tt because d_cosim cuts trtol to
       1, and the saturated beta helpers stop it under a tighter tolerance.
     - The helpers share a collector fed by a follower and stay out of
       saturation. The converter runs at xtrtol = 7, which gave the same
       64 codes at tt in 316 s against 508 s (runs/2026-12-22-trtol.md).
     - convert_cpu row at every corner
   * - R22
     - medium
     - Every operating point falls back to gmin stepping, self-heating is on
       in the tree only, and the slaves and divider start balanced.
     - selft = 0 on every npn13G2 with one stated reason. The transient
       benches hold the divider and slave outputs by .ic during the
       operating point, and the threshold sweep holds them by 100 kohm pulls.
     - op_convert and op_thresholds rows (stepping count in the logs),
       start_split row (least slave or divider split at the start). Both
       stepping rows are still missed after three recorded attempts
       (operating-point record of 2026-12-22 under runs/) and stand in
       signoff/pending.
   * - R23
     - medium
     - regen measures the centre slice's master nodes, not the latch output
       after the deepest overload.
     - regen measures OUTP and OUTN of slice 0, loaded by ECL to CMOS, after
       the opposite full-scale decision, and prints the centre slice as
       t90_centre_ps.
     - regeneration row
   * - R24
     - medium
     - CI took 2781 s on 8 cores and 375 CPU minutes, past the 2-hour limit on
       a 2-core machine.
     - The fixes of R21 and R22. The converter, power and stress benches
       run on KLU with xtrtol = 7. .ci/run prints its wall time and the CPU
       time of every child process.
     - .ci/run output (CI CPU time under 200 minutes)
   * - R25
     - high
     - Every wire of the drawn slice is 0.3 um wide, the VSS and VCC trunks
       included (about 100 and 75 ohm for some 7 mA), with single vias on
       current paths; the far latch sinks sit some 0.3 V above the VSS pin.
     - Pending: supply straps on the thick metals with via arrays, sized
       from the schematic's branch currents, come with the redrawn slice.
     - Pending (slice_straps in signoff/pending): a check of the drawn
       widths against the currents, passing on the slice and failing on a
       narrow copy
   * - R26
     - high
     - The zero-biased summing clamp needs 0.8 V before it conducts, so an
       outer comparator's crossing delay depends on its overdrive (58 ps
       against 88 to 102 ps) and the outer thresholds move outward at
       968.75 MHz.
     - Forward-biased catches (followers on a diode stack with a few uA of
       keep-alive) hold each summing node near its common mode, set by a
       servo with its own loop-gain probe in the preamp testbench; keep-alive
       resistors in every switched tail of the latches and the divider.
     - Overload bench on the extracted slices: summing_swing (at most
       0.2 V) and delay_spread (at most 5 ps, pending after three recorded
       attempts, runs/2026-12-23-overload-attempts.md); servo_stability;
       enob_stretch (2.919, 2.978 and 2.685 bit at tt, slow and fast,
       convert bench on the circuit of commit 9cc212c: missed at fast)
   * - R27
     - high
     - Regeneration at ss, 3.135 V and 85 C reaches 147.4 ps on the outer
       slice and 150.9 ps on the centre slice, and the row reads the outer
       slice alone.
     - Slave loads without capacitors, a lower master follower shift and a
       keep-alive in each clocked pair; the regen bench clocks all seven
       slices through the clock spine and reports the slower of the outer
       and centre slices.
     - regeneration row at every corner; 105.9 ps on the worse slice at ss,
       3.135 V and 85 C (runs/2026-12-23-latch-attempts.md)
   * - R28
     - medium
     - Every lost threshold run stopped at the first sweep point,
       full-scale overload at vhalf = -0.2 V.
     - One operating point at the balanced input and one sweep up to
       +0.2 V, back through zero and down to -0.2 V, split into two halves
       that must agree at zero (benches/thresholds.sp, sweep_halves in
       benches/measure.py with its unit tests).
     - threshold_error and threshold_lsb: 89 of 90 samples measured, worst
       0.236 LSB at fast; slow sample 17 ran past its time-out in gmin
       stepping, so threshold_error and op_thresholds stay pending
       (runs/2026-12-23-mismatch.md, runs/2026-12-23-operating-point-attempts.md)
   * - R29
     - medium
     - start_split read the .ic values at the first time point and could
       not fail.
     - The split is read at 0.2 ns, after the .ic is released and before
       the first clock edge.
     - Unit test with a record whose split collapses after the first point;
       start_split row, 254.7 to 294.5 mV over the corners (convert bench,
       circuit of commit 9cc212c)
   * - R30
     - low
     - The bias bench loaded VBQ with two thirds of the converter's sink
       units.
     - The bias bench loads VBQ and VBS with the converter's own unit
       counts (606 and 289 units).
     - bias_stability at every corner
   * - R31
     - high
     - The drawing costs the converter 0.15 to 0.28 bit: nets cross the
       whole 399 um height of the slice (43 to 46 fF on the level-2
       emitters, 22 fF on each summing node).
     - Pending: a floorplan that follows the signal comes with the redrawn
       slice.
     - Pending (slice_floorplan in signoff/pending): convert and
       enob_stretch on the new extraction, with the schematic-against-
       extraction ENOB difference at tt
   * - R32
     - medium
     - The datasheet stated no LANE_CLK load or threshold fit, and gave the
       earlier slice's aperture delays and tables.
     - LANE_CLK unloaded, to be buffered; least-squares fit stated; aperture
       figures withdrawn; tables name their commit.
     - make datasheet and its unit tests
