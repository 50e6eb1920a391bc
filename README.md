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
figure comes from the schematic (no block is drawn yet), at the corners of the
locked limits file.

RESULTS_TABLE

## 2 Commands

```
make typ     # the whole converter at typical: 64 codes, ENOB and code error
make test    # unit tests, the encoder's reset test, then signoff run, whole
```

`make typ` runs the convert bench through `signoff sim` and prints the 64
codes (`code_list`), `enob`, `code_error_max`, the aperture delay found and
the CPU time.

## 3 Tools

The project needs ngspice 45 with XSPICE and its ivlng code model (d_cosim with
Icarus), Icarus Verilog, Yosys with read_slang, OpenSTA, Python 3 with NumPy,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of
this machine. signoff runs every bench at the tt, slow and fast corners and
holds each figure to its row. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason.

## 4 Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the top level hubcat.sp |
| rtl/encoder.sv | Lane registers, majority bubble correction, Gray coding |
| benches/ | ngspice decks, the measurement module measure.py and the power script |
| signoff/ | The locked limits (unchanged copy), hubcat.toml and the pending list |
| tests/ | Unit tests of the measurements, the encoder's Icarus test, cases |
| doc/ | Design review table and design failures |
