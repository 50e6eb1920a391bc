# Model agreement attempts

The model_agreement row of the specification holds the real-number model (model/hubcat_model.sv under Verilator) to within 0.2 bit of the transistor converter in ENOB, on the convert deck's 64-sample record at 968.75 MHz and -1 dBFS. The model bench sets every model parameter from its own block runs at the corner and then runs the convert deck itself, so both ENOB figures of a row come from one bench run. The slice instances are their extraction (make extract) and every other block is its schematic. Model ENOB comes from the model, transistor ENOB from the convert deck.

## 1 First attempt

The comparators were ideal quantizers of the tree output (two real poles, the fitted thresholds and the tree gain), read at one sampling instant found by the ramp trials of the delay search, with the latch regeneration time constant and metastability window from the regeneration bench. The figures below come from make model on commit 9bed259 and the convert runs of the same bench (tt from commit 9d25d1a). The model record of 2026-12-22 under runs/ has since been rewritten by make model on commit 1e77c64, with the second attempt's model.

| Corner | Model ENOB | Transistor ENOB | enob_delta (bit) |
|---|---|---|---|
| tt | 3.052 | 2.694 | 0.358 |
| slow | 3.031 | 2.739 | 0.293 |
| fast | 2.873 | 2.603 | 0.269 |

In the tt converter waveforms an ideal 3-bit quantizer of the pin voltage gives 2.91 to 3.05 bits on that record at any sampling delay from -200 to +60 ps. The transistor codes fit about 7.5% compression at 968.75 MHz, where the tree output is only 0.5% down. The master latch of slice 5 crosses zero 67 to 90 ps after its input crosses the threshold, and later after a deeper overload, while in track mode the master is only 2.2% down at 1 GHz small-signal. The compression is therefore a large-signal lag of the preamp and master in overload.

## 2 Second attempt

A first-order comparator stage now follows the tree, x' = (v - x) / lag, with v the tree output. The stage is linear, so the model runs it once on the tree output and each comparator subtracts its own threshold from the lagged value at the sampling instant. The sampling instant is found as before, with the lag included in the crossing time of the filtered ramp.

The lag comes from the delay search run a second time, on the centre comparator, with every trial ramp starting from a deeper overload. The first search ramps the pins from -100 mV to +100 mV in 100 ps, the second from -250 mV to +100 mV in 100 ps. A first-order stage adds about lag ln((depth + 100 mV) / 100 mV) to the crossing, so the deeper trial flips earlier. The bench solves for the lag at which the two filtered ramps, through the tree poles and the stage, differ in crossing time by exactly the difference of the two flip offsets. No figure of the converter record enters the fit.

The rows below were made by `signoff sim signoff/hubcat.toml model --corner CORNER -j 1` on commit 1227496. CPU is the sum of the bench's ngspice runs, on a machine shared with other simulations.

| Corner | Ramp flip (ps) | Deep flip (ps) | lag (ps) | Sampling instant (ps) | Model ENOB | Transistor ENOB | enob_delta (bit) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -66.5 | -101.5 | 61.14 | -3.861 | 2.796 | 2.694 | 0.103 | 988 |
| slow | -73.5 | -101.5 | 46.27 | -21.81 | 3.052 | 2.739 | 0.313 | 1207 |
| fast | -60.5 | -93.5 | 56.83 | 0.2888 | 2.589 | 2.603 | 0.014 | 878 |

At tt the deeper search took 270 s of the bench's 988 s of CPU (171 s and 99 s for its two rounds), 340 s of 1207 s at slow and 226 s of 878 s at fast. Every block figure other than the lag and the sampling instant repeated the first attempt's at every corner.

The lag meets the row at tt and fast, where enob_delta falls from 0.358 to 0.103 bit and from 0.269 to 0.014 bit, and misses it at slow, where it rises from 0.293 to 0.313 bit. At slow the model gives a full-scale code (0 or 7) on 24 of the 64 samples and the transistor converter on 20, so the converter compresses more at slow than a 46 ps stage does (18 against 20 at tt and 14 against 14 at fast). The deeper search flipped at -101.5 ps at tt and slow, with every trial of its second round missed, so that flip lies within 1 ps of the first round's last taken trial. The first trial of a second round was missed against its neighbours twice (slow delay search at -77 ps, fast deeper search at -101 ps), and the count of taken trials limits either to 1 ps. A coarser first round of the deeper search would cut its CPU, because its bracket lies far from both ends of the 21 trials.
