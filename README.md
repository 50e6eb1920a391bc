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

The table below is signoff's spec/table.md of the sign-off run of commit
1e77c64, named under it, at the corners of the locked limits file. The slice
has been revised since that commit (summing clamp with catches and servo,
keep-alive tails, slave loads), so the table describes the earlier slice.
signoff/pending lists every row that is open now, with its latest figure, its
run and its reason, and the datasheet (section 4) sets that list against this
table. In the run, every slice instance in the converter, tree, regen,
thresholds, power and stress benches simulates the extraction of the drawn
slice (C only, from layout/slice.py), and every other block its schematic, as
do the preamp and e2c benches. The slice's own rows (DRC, LVS, gain and area)
are in doc/slice_layout.rst. signoff writes "on the schematic" in the status
column because the other blocks of each bench are simulated from their
netlists; its notes list them, and the slice is not among them.

Run: `bash .ci/run` in a clean clone of commit 1e77c64 with an empty HOME
(`signoff run signoff/slice.toml` then `signoff run signoff/hubcat.toml`, on 8
cores shared with one other simulation for its first minutes), 2148 s wall
time and 182.2 CPU minutes, verdict SIGNOFF OPEN (slice: SIGNOFF PASS). The
model row comes from the model with its parameters from block runs on the
extracted slice, and the logic and flow rows from the encoder's RTL and its
routed netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest code error against an ideal quantizer, 64-sample sine, typical | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| largest code error against an ideal quantizer, 64-sample sine | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 17.13 | GHz | fast | 17.13 | 22.65 | met on the schematic |
| ENOB at 2 GS/s, 968.75 MHz at -1 dBFS, 64 coherent samples | at least 2.5 | 2.603 | bit | fast | 2.603 | 2.739 | met on the schematic |
| worst comparator threshold error after common gain and offset are removed | at most 0.25 |  | LSB |  |  |  | not measured |
| tree HD3 at 1 GHz and full scale | at most -38 | -66.31 | dBc | slow | -70.12 | -66.31 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 126.6 | ps | slow | 119.3 | 126.6 | met on the schematic |
| total power, analog and logic | at most 350 | 285.23 | mW | tt | 285.23 | 285.23 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 |  | V |  |  |  | not measured |
| phase margin of the Cherry Hooper feedback loop | at least 45 | 122.4 | deg | slow | 122.4 | 180 | met on the schematic |
| model ENOB against transistor ENOB at 968.75 MHz | at most 0.2 | 0.3129 | bit | slow | 0.0143 | 0.3129 | missed on the schematic |
| self-checking encoder bench around the model | at most 0 | 0 | count | tt | 0 | 0 | met |
| encoder outputs unknown after reset, Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| routing and DRC violations of the encoder's stock OpenROAD flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup slack at the slow and fast Liberty corners, 5% derate | at least 0 | 0.0121 | ns | tt | 0.0121 | 0.0121 | met |
| worst hold slack at the slow and fast Liberty corners, 5% derate | at least 0 | 0.109 | ns | tt | 0.109 | 0.109 | met |
| enob_stretch | at least 2.8 | 2.603 | bit | fast | 2.603 | 2.739 | missed on the schematic (stretch) |
| tree_bw_stretch | at least 15 | 17.13 | GHz | fast | 17.13 | 22.65 | met on the schematic (stretch) |
| codes read from the lanes for the 64-sample record | at least 64 | 64 | count | tt | 64 | 64 | met on the schematic |
| CPU time of the converter transient on one thread | at most 600 | 485.1 | s | slow | 331.6 | 485.1 | met on the schematic |
| least time between a lane clock edge and a raw bit transition, on transistors | at least 100 | 179 | ps | fast | 179 | 210.5 | met on the schematic |
| largest forward Vbc of a switching or signal npn13G2 over the converter transient | at most 0.4 | 0.3885 | V | slow | 0.348 | 0.3885 | met on the schematic |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 |  | V |  |  |  | not measured |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.3761 | V | slow cmpin=0.125 temp=85 | 0.3761 | 0.3761 | met on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.2298 | V | slow cmpin=0.125 | 0.2298 | 0.2298 | missed on the schematic |
| gmin or source stepping in the converter's operating point | at most 0 | 2 | count | tt | 2 | 2 | missed on the schematic |
| least output split of a slave latch or the divider at the operating point | at least 100 | 320 | mV | tt | 320 | 320 | met on the schematic |
| gmin or source stepping in the operating point of a threshold sample | at most 0 |  | count |  |  |  | not measured |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 |  | mV |  |  |  | not measured |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 | 1.0057 | ratio | slow | 1.0057 | 1.0057 | met on the schematic |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.93001 | ratio | slow | 0.93001 | 0.95351 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.08219 | ratio | fast | 0.053648 | 0.08219 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 130.66 | ps | fast | 104.97 | 130.66 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.32 | V | fast vdd=3.465 | 1.08 | 1.32 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 81.574 | deg | fast | 81.574 | 84.295 | met on the schematic |

Each threshold's error is its residual from a least-squares straight line
through the seven thresholds, in units of that line's step; the line removes
the common gain and offset. Rows shown as not measured ran at some corners or
samples only. In that run the threshold sweep gave values for 81 of its 90
mismatch samples, with a worst error of 0.203 LSB at tt, 0.165 LSB at slow and
0.235 LSB at fast. The others, and the nominal sweep at tt, lost their
operating point in ngspice's transient fallback (fitted step 47.3 mV at slow
and 52.9 mV at fast). The stress case at ff, 3.465 V and 85 C reached no
operating point in that run. On the revised slice all six stress runs are
measured, with 1.464 V at most (Latch and clock path attempts, 2026-12-23,
section 5), and vce_stress has left signoff/pending. The same run printed
these figures in build/signoff/hubcat/spec.

## 2 Commands

```
make layout    # the drawn slice: build/layout/slice.gds and doc/slice_layout.png
make extract   # the slice's extraction that every bench simulates
make typ       # the whole converter at typical: 64 codes, ENOB and code error
make test      # unit tests, the encoder's reset test, then signoff run, whole
make corners   # every bench at tt, slow and fast, record under runs/
make mismatch  # 30 threshold samples a corner and the contribution table, record under runs/
make crossings # each block's shortest bench at the crossings, record under runs/
make model     # block runs at every corner, then the model's ENOB against frequency and level
make logic     # the encoder's testbenches and its stock OpenROAD flow
make plots     # tree and converter runs for the datasheet plots, record under runs/
make datasheet # doc/datasheet.rst from signoff's table and the latest records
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

The model bench of `signoff run` takes the tree's poles, the seven
thresholds, the termination ratio, the latch's regeneration time constant and
the pin-referred sampling delay from its own block runs at each corner, runs
the real-number model (model/hubcat_model.sv, with rtl/encoder.sv inside it)
under Verilator 5 and the transistor converter on the same 64-sample record,
and prints `enob_delta`. `make model` runs the same block runs at tt, slow and
fast without the converter (MODEL_BLOCKS_ONLY=1), then the model's ENOB
against input frequency and level over 4096-sample records, and writes its
record under runs/ and doc/model_enob.png.

`make logic` runs the encoder's Icarus reset test and a self-checking
Verilator testbench, which checks every code, single bubble and sparkle in
both lanes with resets in the middle of the record. It then runs the stock
OpenROAD flow on rtl/encoder.sv with the two lane clocks and the raw-bit data
window measured in the transistor converter runs, and prints the routing
violations and the worst setup and hold slack at the slow and fast Liberty
corners with a 5% derate. Area density is not counted among the violations
(it is left to chip-level fill), and stands in signoff/pending.

`make plots` reruns the tree bench at tt, slow and fast and the converter at
tt, records the runs under runs/ and draws the datasheet plots in doc/ with
ImageMagick. `make datasheet` writes doc/datasheet.rst from signoff's
spec/table.md (DATASHEET_TABLE, by default that of the last `signoff run`),
the latest records and signoff/pending, and reruns nothing. DATASHEET_COMMIT
names the commit that the run simulated (by default the checkout's); the rows
are then read as that commit's configuration defined them, and each table and
plot says whether the slice has been revised since its run. The present
datasheet was written from the table of section 1 with DATASHEET_COMMIT set to
1e77c64.

`make crossings` runs outside CI. It runs each block's shortest bench at the
crossings of the specification's ranges (slow and cold, slow and hot, fast and
hot at 3.135 V, fast and cold at 3.465 V, and passives against transistors),
and the stress bench at both input common-mode edges, at +3 dBFS and with IREF
at zero. The passive crossings are corners of benches/crossings.toml, because
signoff's `--at` sets only the supply, the temperature and deck parameters.

## 3 Tools

The project needs ngspice 45 with XSPICE and its ivlng code model (d_cosim with
Icarus), Icarus Verilog, Verilator 5, Yosys with read_slang, OpenSTA, OpenROAD
and the stock OpenROAD flow under `$FLOW_HOME`, Python 3 with NumPy, the
KLayout Python module (`$PYTHON_EXE`), Magic and Netgen for the slice's
extraction and LVS, the IHP SG13G2 kit under `$PDK_ROOT`, ImageMagick for
`make plots` (outside CI), and `signoff`, the sign-off command of this
machine. signoff runs every bench at the tt, slow and fast corners and
holds each figure to its row. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason.

## 4 Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the top level hubcat.sp |
| rtl/encoder.sv | Lane registers, majority bubble correction, Gray coding |
| model/ | The real-number model and its Verilator top |
| flow/ | Configuration, constraints and scripts of the encoder's stock OpenROAD flow |
| layout/ | The slice's layout script, its plot and the extraction post-processing |
| benches/ | ngspice decks, the measurement module measure.py, the power script, the mismatch table, the run recorder, the model bench and its sweep, the encoder testbench, the flow script, and the datasheet and plot scripts |
| signoff/ | The locked limits (unchanged copy), hubcat.toml, slice.toml and the pending list |
| tests/ | Unit tests of the measurements, the run record, the slice extraction and the datasheet, the encoder's Icarus test, cases and the planted faults (layout, two circuit, one logic) |
| doc/ | The datasheet and its plots, design review table, design failures, the slice layout page |
| runs/ | Dated records of runs and of the attempts on a missed row |
