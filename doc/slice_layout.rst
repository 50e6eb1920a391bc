.. ----------------------------------------------------------------------
.. slice_layout.rst    drawn comparator slice of HUBCAT
.. ----------------------------------------------------------------------

==============================
HUBCAT comparator slice layout
==============================

1 Design
========

The slice is the one drawn cell of HUBCAT. It holds the level-2 follower pair
(tree_l2), the Cherry Hooper preamp and the ECL master-slave latch of
spice/slice.sp, and the converter places seven copies of it along the level-1
spine. layout/slice.py reads the schematic, places one kit PCell (npn13G2,
rsil, rppd, cmim) for each of its devices with the netlist's sizes, and wires
them with straight segments. ``make layout`` writes build/layout/slice.gds and
the picture below, and ``make extract`` writes the netlist that every bench
simulates.

.. image:: slice_layout.png
   :width: 30%

The cell measures 120.1 x 399.9 um (48,030 um2). It contains the schematic's
313 devices, 14 dummy resistors and a substrate tap (ptap1 on VSS) at the left
end of each of its 21 rows.

2 Ports
=======

Every port is labelled on Metal3 in the top cell, on a pin shape over its
track. The nets xpre.ntail and xpre.stsp1 are labelled as well, because the
headroom bench probes them and the extraction names a net of a symmetric
group only from a label. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - INP, INN
     - in
     - Level-2 follower bases, from the level-1 spine
   * - REFP, REFN
     - in
     - Reference pair bases, from the ladder taps
   * - CKP, CKN
     - in
     - Latch clock, master tracks while CKP is high
   * - OUTP, OUTN
     - out
     - Slave latch outputs to ECL to CMOS
   * - VBQ, VBS
     - in
     - Bias lines of the tree and preamp sinks and of the latch sinks
   * - VCC, VSS
     - supply
     - 3.3 V supply and ground, VSS also ties the substrate

3 Floorplan and matching
========================

The rows run from the preamp's tail sinks at the bottom to the latch
capacitors at the top. Each group sits next to the groups that it is wired
to, and the rows are centred on one axis. The table lists the rows.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Rows
     - Contents
     - Arrangement
   * - 0 to 3
     - Preamp tail sinks: rsil, rppd and npn13G2 of the 32 units
     - Units of the four tails in turn (SP, SN, RN, RP)
   * - 4
     - Degeneration strings, level-2 level shift and sink resistors
     - Signal and reference strings interdigitated, a dummy at each end
   * - 5, 6
     - Reference pair, level-2 diodes and sinks
     - Reference pair in common centroid over two rows
   * - 7, 8
     - Signal pair beside the level-2 followers
     - Both in common centroid over two rows
   * - 9
     - Transimpedance cascodes and pair, clamps, input cascodes
     - Mirrored about the summing nodes
   * - 10 to 12
     - Feedback and transimpedance loads, summing loads
     - Interdigitated, dummies at the ends, the summing ends of the load
       strings meet in the middle
   * - 13, 14
     - Other preamp transistors and resistors
     - Packed
   * - 15
     - Master and slave data, hold and clock transistors, keep-alive
       resistors
     - Data and hold pairs share one centroid in each latch, and each
       keep-alive resistor sits beside its latch's clock pair
   * - 16 to 19
     - Other latch transistors and resistors, latch loads
     - Loads interdigitated with dummies
   * - 20
     - Master load capacitors (cap_cmim 3.6 x 3.6 um, 20 fF)
     - Top plate led out on TopMetal1

Common centroid is exact for the eight-unit input pairs, whose units
alternate along each row and between the two rows. The seven-unit level-2
followers share their centroid in x, and differ in y by one seventh of the
row pitch, because an odd count cannot be split evenly over two rows. Each
latch pair has one unit a side, so the data and the hold pair are placed
mirrored about the same centre. Dummy resistors have both ends on VSS, and
LVS drops them as shorted devices.

4 Wiring
========

Each terminal is brought onto Metal2 and runs straight up or down to a
Metal3 track in the channel above or below its row. A net that reaches more
than one channel gets one Metal4 trunk, placed near the middle of its pins.
Tracks share a line where their spans do not overlap. The signal and latch
nets (level-2 outputs, summing and cascode nodes, preamp outputs, latch
nodes, clock and outputs) keep an empty track and trunk column beside them,
because the coupling between the two halves of a differential node counts
twice. Diode-connected transistors have their base strapped to the
collector on Metal3 inside the cell. The capacitors' top plates are led out
on TopMetal1 to a Metal5 island and dropped to Metal2 through via stacks,
which the trunks keep clear of.

Wiring resistance is not extracted, and the supply nets use the same
0.3 um wires as the signals.

5 Extraction
============

signoff extract runs Magic's C-only extraction of the GDS, and
layout/extracted.py turns it into the slice's own extraction
(build/layout/slice_pex.spice), which both configurations name as
``extracted``. It makes three changes, each for a reason given below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - Merged parallel npn13G2 units are split into the schematic's
       instances
     - Magic writes the eight units of an input pair as one device, and the
       kit draws mismatch once for each instance
   * - selft = 0 on every npn13G2
     - The kit's thermal node returns NaN at the first Newton step
   * - Resistor bodies are taken as VSS, and couplings under 0.1 fF are
       moved to ground at both ends
     - Magic gives each of the 179 resistor bodies a net of its own, tied
       to ground by 1e15 ohm, which kept the tree bench in gmin stepping
       for more than 12 minutes

In the netlists that ``make extract`` writes, Magic's holds 2,149 fF and the
simulated one keeps 1,793 fF in 917 capacitors. The difference is the
capacitance between resistor bodies and the substrate.

6 Results
=========

The figures below come from the extracted layout. The slice's own rows are
those of signoff/slice.toml, from ``signoff run signoff/slice.toml -j 2``
(SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check or row
     - Limit
     - Result
     - Corner
   * - DRC, kit's KLayout deck
     - no error
     - no error
     -
   * - LVS, Magic and netgen
     - match
     - match
     -
   * - Preamp DC gain, level-2 emitters to preamp outputs
     - at least 12 dB
     - 13.2 to 18.0 dB
     - fast to slow
   * - Area
     - at most 60,000 um2
     - 47,947 um2
     -

The gain limit lies 1.2 dB under the lowest corner of the schematic
(13.2 dB at fast), and the extraction gives the same DC gain. The same bench
prints the preamp bandwidth, 8.7 GHz at every corner on the extraction
against 11.3 GHz at tt on the schematic (``signoff sim signoff/slice.toml
gain``, with ``--schematic`` for the latter).

The converter's rows that depend on the slice were run at tt alone, one
bench at a time with ``signoff sim signoff/hubcat.toml BENCH --corner tt``,
with every slice instance on the extraction (commit 9eadad8, before the
power and stress benches moved to KLU). The table compares them with the
schematic run of the same bench and corner. The README's results table gives
the same rows at every corner from the sign-off run on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - Limit
     - Extracted
     - Schematic
     - Bench
   * - Tree bandwidth to the preamp input
     - at least 8 GHz
     - 19.4 GHz
     - 30.2 GHz
     - tree
   * - Tree HD3 at 1 GHz, full scale
     - at most -38 dBc
     - -69.4 dBc
     - -72.1 dBc
     - tree
   * - Regeneration, outer slice, 5 mV overdrive
     - at most 150 ps
     - 120.6 ps
     - 57.6 ps
     - regen
   * - Largest code error, 64-sample sine
     - at most 1 LSB
     - 1 LSB
     - 0 LSB
     - convert
   * - ENOB, 968.75 MHz at -1 dBFS
     - at least 2.5 bit
     - 2.694 bit
     - 2.978 bit
     - convert
   * - ENOB stretch
     - at least 2.8 bit
     - 2.694 bit (missed)
     - 2.978 bit
     - convert
   * - Lane capture margin
     - at least 100 ps
     - 201.1 ps
     - 228.7 ps
     - convert
   * - Largest forward Vbc, converter transient
     - at most 0.4 V
     - 0.360 V
     - 0.348 V
     - convert
   * - CPU time of the converter transient
     - at most 600 s
     - 327.7 s
     - 309.8 s
     - convert

Both converter runs fell back to gmin stepping twice at the operating point
(op_convert, pending). The extracted wiring slows the latch most. With the
capacitance of the latch nets removed from a copy of the extraction
(``-D pex=`` naming the copy), the regeneration bench gave 57.7 ps at tt,
and 76.1 ps with only that of the slave load nodes removed, against 126.6 ps
at slow and 119.3 ps at fast on the whole extraction. Those figures predate
the slave without load capacitors. The regeneration bench on the clock spine
now gives 87.5 ps at tt, 90.6 ps at slow and 87.8 ps at fast on the slower
slice (extracted slice, latch attempts record of 2026-12-23 under runs/).

Two benches that probe inner nets of the slice were checked on the
extraction as well. The headroom bench gives a tail current ratio of 1.0057
at slow, and the nominal threshold sweep at tt (``--samples 0``) gives an LSB
of 50.05 mV and an error of 0.0002 LSB.

7 Benches
=========

The benches below instantiate the slice, so they simulate the extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Instance of
     - Benches
   * - slice, through spice/hubcat.sp
     - convert, power, stress, headroom, thresholds
   * - slice, in the deck
     - tree, regen, and gain of signoff/slice.toml
   * - tree_l2, preamp and latch apart
     - preamp (three copies), e2c (latches only)

Extracted nets are flat, so a bench probes xs3.xpre_esigp where the
schematic had xs3.xpre.esigp. The headroom and threshold benches use these
names, and a schematic run of them (``--schematic``) no longer finds their
probes.
