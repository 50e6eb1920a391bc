# plots run of 2026-12-22

Made by `make plots` on commit b61ba54-dirty by benches/record.py. The slice instances are its extraction (make extract) and every other block is its schematic.
The uncommitted changes were in benches/plots.py, benches/datasheet.py,
tests/test_plots.py and the comment headers of two fault patches, which the
simulations do not read.

## 1 Runs

The table lists every run of every case, with the settings of its deck.

| Case | Bench | Settings | Worked |
|---|---|---|---|
| convert | convert | tt, 3.3 V, 27 C, vdd_logic 1.2 | yes |
| tree | tree | ff, 3.465 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| tree | tree | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| tree | tree | tt, 3.3 V, 27 C, vdd_logic 1.2 | yes |

## 2 Rows of each case

### convert

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest code error against an ideal quantizer, 64-sample sine, typical | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| largest code error against an ideal quantizer, 64-sample sine | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| ENOB at 2 GS/s, 968.75 MHz at -1 dBFS, 64 coherent samples | at least 2.5 | 2.694 | bit | tt | 2.694 | 2.694 | met on the schematic |
| enob_stretch | at least 2.8 | 2.694 | bit | tt | 2.694 | 2.694 | missed on the schematic (stretch) |
| codes read from the lanes for the 64-sample record | at least 64 | 64 | count | tt | 64 | 64 | met on the schematic |
| CPU time of the converter transient on one thread | at most 600 | 326.7 | s | tt | 326.7 | 326.7 | met on the schematic |
| least time between a lane clock edge and a raw bit transition, on transistors | at least 100 | 201.1 | ps | tt | 201.1 | 201.1 | met on the schematic |
| largest forward Vbc of a switching or signal npn13G2 over the converter transient | at most 0.4 | 0.3599 | V | tt | 0.3599 | 0.3599 | met on the schematic |
| gmin or source stepping in the converter's operating point | at most 0 | 2 | count | tt | 2 | 2 | missed on the schematic |
| least output split of a slave latch or the divider at the operating point | at least 100 | 320 | mV | tt | 320 | 320 | met on the schematic |

```
convert tt: codes=64, aperture_ps=-41.5, code_error_max=1, enob=2.694, capture_margin_ps=201.1, vbc_max_v=0.3599, start_split_mv=320, op_stepping=2, cpu_s=326.7
row function_typ, met on the schematic: 1 LSB (at most 1) at tt
row function, met on the schematic: 1 LSB (at most 1) at tt
row enob, met on the schematic: 2.694 bit (at least 2.5) at tt
row enob_stretch, missed on the schematic: 2.694 bit (at least 2.8) at tt
row record_length, met on the schematic: 64 count (at least 64) at tt
row convert_cpu, met on the schematic: 326.7 s (at most 600) at tt
row lane_capture, met on the schematic: 201.1 ps (at least 100) at tt
row vbc_convert, met on the schematic: 0.3599 V (at most 0.4) at tt
row op_convert, missed on the schematic: 2 count (at most 0) at tt
row start_split, met on the schematic: 320 mV (at least 100) at tt
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 1 more; runs in build/plots/convert/spec
```

### tree

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 17.13 | GHz | fast | 17.13 | 22.65 | met on the schematic |
| tree HD3 at 1 GHz and full scale | at most -38 | -66.31 | dBc | slow | -70.12 | -66.31 | met on the schematic |
| tree_bw_stretch | at least 15 | 17.13 | GHz | fast | 17.13 | 22.65 | met on the schematic (stretch) |

```
tree tt: f3db=1.9446e+10, bw_ghz=19.446, gain_db=-6.0242, hd3_dbc=-69.37
tree slow: f3db=2.265e+10, bw_ghz=22.65, gain_db=-5.6661, hd3_dbc=-66.31
tree fast: f3db=1.713e+10, bw_ghz=17.13, gain_db=-6.4321, hd3_dbc=-70.12
row tree_bw, met on the schematic: 17.13 GHz (at least 8) at fast; 3 values from 17.13 to 22.65
row tree_hd3, met on the schematic: -66.31 dBc (at most -38) at slow; 3 values from -70.12 to -66.31
row tree_bw_stretch, met on the schematic: 17.13 GHz (at least 15) at fast; 3 values from 17.13 to 22.65
Not a sign-off. Schematic of term, bias, ladder, tree_l1; runs in build/plots/tree/spec
```

## 3 Figures of every run

| Case | Bench | Figure | Value |
|---|---|---|---|
| convert | convert | note | gmin stepping |
| convert | convert | note | failed |
| convert | convert | note | gmin stepping |
| convert | convert | note | gmin stepping |
| convert | convert | codes | 64 |
| convert | convert | aperture_ps | -41.5 |
| convert | convert | code_error_max | 1 |
| convert | convert | enob | 2.694 |
| convert | convert | capture_margin_ps | 201.1 |
| convert | convert | vbc_max_v | 0.3599 |
| convert | convert | start_split_mv | 320.0 |
| convert | convert | op_stepping | 2 |
| convert | convert | cpu_s | 326.7 |
| convert | convert | note | error |
| tree | tree | bw_ghz | 17.13 |
| tree | tree | gain_db | -6.43206 |
| tree | tree | note | gmin stepping |
| tree | tree | note | gmin stepping |
| tree | tree | note | gmin stepping |
| tree | tree | note | gmin stepping |
| tree | tree | hd3_dbc | -70.12 |
| tree | tree | bw_ghz | 22.6497 |
| tree | tree | gain_db | -5.66614 |
| tree | tree | hd3_dbc | -66.31 |
| tree | tree | bw_ghz | 19.4458 |
| tree | tree | gain_db | -6.02418 |
| tree | tree | note | gmin stepping |
| tree | tree | note | gmin stepping |
| tree | tree | note | gmin stepping |
| tree | tree | note | gmin stepping |
| tree | tree | hd3_dbc | -69.37 |
