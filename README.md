# HUBCAT

HUBCAT is a 3-bit, 2 GS/s flash ADC IP on IHP SG13G2 for the I/Q baseband of a
60 GHz receiver. The input is terminated by 50 ohm from each pin to VCC and
buffered by a two-level npn13G2 emitter-follower tree, so that each of the seven
Cherry Hooper preamplifiers hangs on its own level-2 follower. Each preamp sums
a signal pair and a reference pair, whose taps come from an rsil ladder across
VCC, and drives an ECL master-slave latch. ECL-to-CMOS converters fold the latch
outputs into the 1.2 V domain, where a SystemVerilog encoder registers the raw
thermometer bits in an even and an odd 1 GHz lane, corrects bubbles and codes to
Gray. Every current sink mirrors the 100 uA IREF through npn sink units.

```
INP/INN -> TERM -> L1 pair -+-> L2 pair k -> PREAMP k -> LATCH k -> ECL2CMOS k --+
                            |                  ^ REFP, REFN          ^ CKP/CKN    |
                            +-> 7 slices       LADDER (rsil)         |            v
CLKP/CLKN -> TERM -> CLKBUF (spine, ECL /2) ---------------------------+   ENCODER (lanes,
                              +-> LCKP/LCKN -> ECL2CMOS x2 -> CLK_EVEN/ODD  bubbles, Gray)
IREF -> BIAS (reference, beta helpers) -> VBQ, VBS            D_EVEN, D_ODD, LANE_CLK <-+
```

## 1 Results

The table below is signoff's spec/table.md of the run named under it. Every
figure comes from the schematic, at the corners of the locked limits file,
because the slice was drawn after that run. The slice's figures on its
extraction are in doc/slice_layout.rst. A row that is not met, or not measured, stands in
signoff/pending with its reason.

Run: `bash .ci/run` in a clean clone of commit 6860201 with an empty HOME
(`signoff run signoff/hubcat.toml -j 8`), 1808 s wall time and 144.2 CPU
minutes on 8 cores, verdict SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest code error against an ideal quantizer, 64-sample sine, typical | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| largest code error against an ideal quantizer, 64-sample sine | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 29.264 | GHz | fast | 29.264 | 32.746 | met on the schematic |
| ENOB at 2 GS/s, 968.75 MHz at -1 dBFS, 64 coherent samples | at least 2.5 | 2.832 | bit | fast | 2.832 | 2.936 | met on the schematic |
| worst comparator threshold error after common gain and offset are removed | at most 0.25 |  | LSB |  |  |  | not measured |
| tree HD3 at 1 GHz and full scale | at most -38 | -70.35 | dBc | slow | -76.73 | -70.35 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 26.6 | ps | fast | 25.9 | 26.6 | met on the schematic |
| total power, analog and logic | at most 350 | 290.53 | mW | tt | 290.53 | 290.53 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 |  | V |  |  |  | not measured |
| phase margin of the Cherry Hooper feedback loop | at least 45 | 118 | deg | slow | 118 | 160.1 | met on the schematic |
| model ENOB against transistor ENOB at 968.75 MHz | at most 0.2 |  | bit |  |  |  | not measured |
| self-checking encoder bench around the model | at most 0 |  | count |  |  |  | not measured |
| encoder outputs unknown after reset, Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| routing and DRC violations of the encoder's stock OpenROAD flow | at most 0 |  | count |  |  |  | not measured |
| worst setup slack at the slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| enob_stretch | at least 2.8 | 2.832 | bit | fast | 2.832 | 2.936 | met on the schematic (stretch) |
| tree_bw_stretch | at least 15 | 29.264 | GHz | fast | 29.264 | 32.746 | met on the schematic (stretch) |
| codes read from the lanes for the 64-sample record | at least 64 | 64 | count | tt | 64 | 64 | met on the schematic |
| CPU time of the converter transient on one thread | at most 600 | 472.2 | s | fast | 397.3 | 472.2 | met on the schematic |
| least time between a lane clock edge and a raw bit transition, on transistors | at least 100 | 215.2 | ps | slow | 215.2 | 235 | met on the schematic |
| largest forward Vbc of a switching or signal npn13G2 over the converter transient | at most 0.4 | 0.5134 | V | slow | 0.47 | 0.5134 | missed on the schematic |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 |  | V |  |  |  | not measured |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.3354 | V | slow cmpin=0.125 temp=85 | 0.3354 | 0.3354 | met on the schematic |
| gmin or source stepping in the converter's operating point | at most 0 | 2 | count | tt | 1 | 2 | missed on the schematic |
| least output split of a slave latch or the divider at the operating point | at least 100 | 420 | mV | tt | 420 | 420 | met on the schematic |
| gmin or source stepping in the operating point of a threshold sample | at most 0 |  | count |  |  |  | not measured |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 |  | mV |  |  |  | not measured |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 | 0.99945 | ratio | slow | 0.99945 | 0.99945 | met on the schematic |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.92862 | ratio | slow | 0.92862 | 0.953 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.082468 | ratio | fast | 0.053957 | 0.082468 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 128.35 | ps | fast | 104.08 | 128.35 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.32 | V | fast vdd=3.465 | 1.08 | 1.32 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 81.191 | deg | fast | 81.191 | 84.069 | met on the schematic |

Rows shown as not measured ran at some corners or samples only. The threshold
sweep gave values for 82 of its 90 mismatch samples, with a worst error of
0.20 LSB at tt, 0.17 LSB at slow and 0.23 LSB at fast. The other eight, and the
nominal sweeps at tt and fast, lost their operating point in ngspice's
transient fallback (slow gave a fitted step of 47.3 mV). The stress bench gave
1.47 V at slow and -40 C, 1.44 V at fast and 85 C, 1.39 V at slow and 85 C and
1.36 V at tt and 85 C. Its run at ff and -40 C did not reach an operating point,
and its tt run at -40 C ran past the 15-minute time-out. The converter took
397, 456 and 472 s of CPU time at tt, slow and fast. The same run printed these
figures in build/signoff/hubcat/spec.

## 2 Commands

```
make layout    # the drawn slice: build/layout/slice.gds and doc/slice_layout.png
make extract   # the slice's extraction that every bench simulates
make typ       # the whole converter at typical: 64 codes, ENOB and code error
make test      # unit tests, the encoder's reset test, then signoff run, whole
make corners   # every bench at tt, slow and fast, record under runs/
make mismatch  # 30 threshold samples a corner and the contribution table, record under runs/
make crossings # each block's shortest bench at the crossings, record under runs/
```

`make typ` runs the convert bench through `signoff sim` and prints the 64
codes (`record`), `enob`, `code_error_max`, the aperture delay found, the
largest forward Vbc and the CPU time. `make mismatch` draws five samples for
each device group with every other group's mismatch switched off (mm_ok = 0),
in copies of the project under build/, and prints the rms threshold deviation
of each slice against the draw-free thresholds.

`make layout` runs layout/slice.py, which places the kit's PCells for every
device of spice/slice.sp and wires them, and plots the cell. `make extract`
runs Magic's C-only extraction through `signoff extract` and writes
build/layout/slice_pex.spice, which both signoff/slice.toml (DRC, LVS, gain
and area of the slice) and signoff/hubcat.toml name as the slice's
extraction. doc/slice_layout.rst describes the layout and its figures.

`make crossings` runs outside CI. It runs each block's shortest bench at the
crossings of the specification's ranges (slow and cold, slow and hot, fast and
hot at 3.135 V, fast and cold at 3.465 V, and passives against transistors),
and the stress bench at both input common-mode edges, at +3 dBFS and with IREF
at zero. The passive crossings are corners of benches/crossings.toml, because
signoff's `--at` sets only the supply, the temperature and deck parameters.

## 3 Tools

The project needs ngspice 45 with XSPICE and its ivlng code model (d_cosim with
Icarus), Icarus Verilog, Yosys with read_slang, OpenSTA, Python 3 with NumPy,
the KLayout Python module (`$PYTHON_EXE`), Magic and Netgen for the slice's
extraction and LVS, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of
this machine. signoff runs every bench at the tt, slow and fast corners and
holds each figure to its row. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason.

## 4 Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the top level hubcat.sp |
| rtl/encoder.sv | Lane registers, majority bubble correction, Gray coding |
| layout/ | The slice's layout script, its plot and the extraction post-processing |
| benches/ | ngspice decks, the measurement module measure.py, the power script, the mismatch table and the run recorder |
| signoff/ | The locked limits (unchanged copy), hubcat.toml, slice.toml and the pending list |
| tests/ | Unit tests of the measurements, the encoder's Icarus test, cases |
| doc/ | Design review table, design failures, the slice layout page and its plot |
| runs/ | Dated records of runs and of the attempts on a missed row |
