.. ----------------------------------------------------------------------
.. failures.rst    design failures met while building HUBCAT
.. ----------------------------------------------------------------------

======================
HUBCAT design failures
======================

1 Failures and fixes
====================

Each failure below was seen in a schematic simulation of the block named, and
the fix was checked by rerunning the same bench.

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
