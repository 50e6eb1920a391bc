# mismatch run of 2026-12-22

Made by `make mismatch` on commit 9e837ca, from the schematic, by benches/record.py.
The 90-sample part ran under make mismatch on commit 6860201's netlists. Its
contribution step stopped on the draw-free copy, where one of the two samples
lost its operating point, and was run again by `python3 benches/mismatch.py
build/mismatch/groups tt 5` once the script took one such sample as the
nominal. The level-1 tree moves every threshold by the same amount, an offset
that the threshold fit removes, so its 6 mV does not enter threshold_error.

## 1 Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst comparator threshold error after common gain and offset are removed | at most 0.25 |  | LSB |  |  |  | not measured |
| gmin or source stepping in the operating point of a threshold sample | at most 0 |  | count |  |  |  | not measured |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 |  | mV |  |  |  | not measured |

## 2 Verdicts printed by signoff

```
thresholds tt mismatch: 5 of 30 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/mismatch/sim/spec/thresholds/tt_sample_8/run.log
thresholds slow mismatch: threshold0_mv=-150.8..-134.23(sigma 4.19), threshold1_mv=-103.54..-85.959(sigma 4.05), threshold2_mv=-60.073..-37.967(sigma 4.98), threshold3_mv=-9.86..8.081(sigma 4.42), threshold4_mv=35.337..55.566(sigma 4.59), threshold5_mv=86.023..100.56(sigma 4.21), threshold6_mv=131.35..153.28(sigma 4.29), lsb_mv=46.205..49.051(sigma 0.679), offset_mv=-5.732..6.274(sigma 2.95), error_lsb=0.066..0.1722(sigma 0.0301), op_stepping=5..7(sigma 0.403)
thresholds fast mismatch: 3 of 30 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/mismatch/sim/spec/thresholds/fast_sample_14/run.log
thresholds tt: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/mismatch/sim/spec/thresholds/tt/run.log
thresholds slow: threshold0_mv=-141.9, threshold1_mv=-94.579, threshold2_mv=-47.281, threshold3_mv=-0, threshold4_mv=47.281, threshold5_mv=94.579, threshold6_mv=141.9, lsb_mv=47.295, offset_mv=0, error_lsb=0.0003, op_stepping=3
thresholds fast: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/mismatch/sim/spec/thresholds/fast/run.log
row threshold_error, not measured: 8 of 90 runs gave no value: at tt sample 8, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/mismatch/sim/spec/thresholds/tt_sample_8/run.log
row op_thresholds, not measured: 8 of 90 runs gave no value: at tt sample 8, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/mismatch/sim/spec/thresholds/tt_sample_8/run.log
row threshold_lsb, not measured: 2 of 3 runs gave no value: at tt, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/mismatch/sim/spec/thresholds/tt/run.log
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 4 more; runs in build/mismatch/sim/spec
```

## 3 Figures of every run

| Bench | Run | Figure | Value |
|---|---|---|---|
| thresholds | fast | note | gmin stepping |
| thresholds | fast | note | failed |
| thresholds | fast | note | gmin stepping |
| thresholds | fast | note | failed |
| thresholds | fast | note | source stepping |
| thresholds | fast | note | failed |
| thresholds | fast | note | timestep too small |
| thresholds | fast | note | Error |
| thresholds | fast | note | Timestep too small |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast | note | Error |
| thresholds | fast_sample_1 | note | gmin stepping |
| thresholds | fast_sample_1 | note | failed |
| thresholds | fast_sample_1 | note | gmin stepping |
| thresholds | fast_sample_1 | note | gmin stepping |
| thresholds | fast_sample_1 | threshold0_mv | -152.241 |
| thresholds | fast_sample_1 | threshold1_mv | -105.126 |
| thresholds | fast_sample_1 | threshold2_mv | -51.017 |
| thresholds | fast_sample_1 | threshold3_mv | 3.773 |
| thresholds | fast_sample_1 | threshold4_mv | 59.000 |
| thresholds | fast_sample_1 | threshold5_mv | 101.928 |
| thresholds | fast_sample_1 | threshold6_mv | 163.708 |
| thresholds | fast_sample_1 | lsb_mv | 52.570 |
| thresholds | fast_sample_1 | offset_mv | 2.861 |
| thresholds | fast_sample_1 | error_lsb | 0.1155 |
| thresholds | fast_sample_1 | op_stepping | 2 |
| thresholds | fast_sample_1 | note | error |
| thresholds | fast_sample_10 | note | gmin stepping |
| thresholds | fast_sample_10 | note | failed |
| thresholds | fast_sample_10 | note | gmin stepping |
| thresholds | fast_sample_10 | note | gmin stepping |
| thresholds | fast_sample_10 | threshold0_mv | -153.943 |
| thresholds | fast_sample_10 | threshold1_mv | -118.699 |
| thresholds | fast_sample_10 | threshold2_mv | -51.263 |
| thresholds | fast_sample_10 | threshold3_mv | -1.640 |
| thresholds | fast_sample_10 | threshold4_mv | 44.386 |
| thresholds | fast_sample_10 | threshold5_mv | 101.284 |
| thresholds | fast_sample_10 | threshold6_mv | 152.396 |
| thresholds | fast_sample_10 | lsb_mv | 51.951 |
| thresholds | fast_sample_10 | offset_mv | -3.926 |
| thresholds | fast_sample_10 | error_lsb | 0.2093 |
| thresholds | fast_sample_10 | op_stepping | 2 |
| thresholds | fast_sample_10 | note | error |
| thresholds | fast_sample_11 | note | gmin stepping |
| thresholds | fast_sample_11 | note | failed |
| thresholds | fast_sample_11 | note | gmin stepping |
| thresholds | fast_sample_11 | note | gmin stepping |
| thresholds | fast_sample_11 | threshold0_mv | -161.961 |
| thresholds | fast_sample_11 | threshold1_mv | -106.269 |
| thresholds | fast_sample_11 | threshold2_mv | -54.683 |
| thresholds | fast_sample_11 | threshold3_mv | -6.416 |
| thresholds | fast_sample_11 | threshold4_mv | 53.739 |
| thresholds | fast_sample_11 | threshold5_mv | 104.205 |
| thresholds | fast_sample_11 | threshold6_mv | 166.025 |
| thresholds | fast_sample_11 | lsb_mv | 54.047 |
| thresholds | fast_sample_11 | offset_mv | -0.766 |
| thresholds | fast_sample_11 | error_lsb | 0.1045 |
| thresholds | fast_sample_11 | op_stepping | 2 |
| thresholds | fast_sample_11 | note | error |
| thresholds | fast_sample_12 | note | gmin stepping |
| thresholds | fast_sample_12 | note | failed |
| thresholds | fast_sample_12 | note | gmin stepping |
| thresholds | fast_sample_12 | note | gmin stepping |
| thresholds | fast_sample_12 | threshold0_mv | -156.944 |
| thresholds | fast_sample_12 | threshold1_mv | -115.106 |
| thresholds | fast_sample_12 | threshold2_mv | -62.074 |
| thresholds | fast_sample_12 | threshold3_mv | -11.531 |
| thresholds | fast_sample_12 | threshold4_mv | 43.461 |
| thresholds | fast_sample_12 | threshold5_mv | 100.765 |
| thresholds | fast_sample_12 | threshold6_mv | 144.022 |
| thresholds | fast_sample_12 | lsb_mv | 51.435 |
| thresholds | fast_sample_12 | offset_mv | -8.201 |
| thresholds | fast_sample_12 | error_lsb | 0.1185 |
| thresholds | fast_sample_12 | op_stepping | 2 |
| thresholds | fast_sample_12 | note | error |
| thresholds | fast_sample_13 | note | gmin stepping |
| thresholds | fast_sample_13 | note | failed |
| thresholds | fast_sample_13 | note | gmin stepping |
| thresholds | fast_sample_13 | note | gmin stepping |
| thresholds | fast_sample_13 | threshold0_mv | -167.821 |
| thresholds | fast_sample_13 | threshold1_mv | -107.465 |
| thresholds | fast_sample_13 | threshold2_mv | -60.808 |
| thresholds | fast_sample_13 | threshold3_mv | -5.185 |
| thresholds | fast_sample_13 | threshold4_mv | 47.797 |
| thresholds | fast_sample_13 | threshold5_mv | 109.914 |
| thresholds | fast_sample_13 | threshold6_mv | 153.557 |
| thresholds | fast_sample_13 | lsb_mv | 53.839 |
| thresholds | fast_sample_13 | offset_mv | -4.287 |
| thresholds | fast_sample_13 | error_lsb | 0.1212 |
| thresholds | fast_sample_13 | op_stepping | 2 |
| thresholds | fast_sample_13 | note | error |
| thresholds | fast_sample_14 | note | gmin stepping |
| thresholds | fast_sample_14 | note | failed |
| thresholds | fast_sample_14 | note | gmin stepping |
| thresholds | fast_sample_14 | note | failed |
| thresholds | fast_sample_14 | note | source stepping |
| thresholds | fast_sample_14 | note | failed |
| thresholds | fast_sample_14 | note | timestep too small |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Timestep too small |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_14 | note | Error |
| thresholds | fast_sample_15 | note | gmin stepping |
| thresholds | fast_sample_15 | note | failed |
| thresholds | fast_sample_15 | note | gmin stepping |
| thresholds | fast_sample_15 | note | gmin stepping |
| thresholds | fast_sample_15 | threshold0_mv | -166.808 |
| thresholds | fast_sample_15 | threshold1_mv | -102.983 |
| thresholds | fast_sample_15 | threshold2_mv | -47.257 |
| thresholds | fast_sample_15 | threshold3_mv | 3.340 |
| thresholds | fast_sample_15 | threshold4_mv | 61.681 |
| thresholds | fast_sample_15 | threshold5_mv | 110.996 |
| thresholds | fast_sample_15 | threshold6_mv | 165.283 |
| thresholds | fast_sample_15 | lsb_mv | 54.756 |
| thresholds | fast_sample_15 | offset_mv | 3.465 |
| thresholds | fast_sample_15 | error_lsb | 0.1097 |
| thresholds | fast_sample_15 | op_stepping | 2 |
| thresholds | fast_sample_15 | note | error |
| thresholds | fast_sample_16 | note | gmin stepping |
| thresholds | fast_sample_16 | note | failed |
| thresholds | fast_sample_16 | note | gmin stepping |
| thresholds | fast_sample_16 | note | failed |
| thresholds | fast_sample_16 | note | source stepping |
| thresholds | fast_sample_16 | note | failed |
| thresholds | fast_sample_16 | note | timestep too small |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Timestep too small |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_16 | note | Error |
| thresholds | fast_sample_17 | note | gmin stepping |
| thresholds | fast_sample_17 | note | failed |
| thresholds | fast_sample_17 | note | gmin stepping |
| thresholds | fast_sample_17 | note | failed |
| thresholds | fast_sample_17 | note | source stepping |
| thresholds | fast_sample_17 | note | failed |
| thresholds | fast_sample_17 | note | timestep too small |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Timestep too small |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_17 | note | Error |
| thresholds | fast_sample_18 | note | gmin stepping |
| thresholds | fast_sample_18 | note | failed |
| thresholds | fast_sample_18 | note | gmin stepping |
| thresholds | fast_sample_18 | note | gmin stepping |
| thresholds | fast_sample_18 | threshold0_mv | -155.064 |
| thresholds | fast_sample_18 | threshold1_mv | -104.184 |
| thresholds | fast_sample_18 | threshold2_mv | -48.607 |
| thresholds | fast_sample_18 | threshold3_mv | -3.613 |
| thresholds | fast_sample_18 | threshold4_mv | 44.647 |
| thresholds | fast_sample_18 | threshold5_mv | 109.195 |
| thresholds | fast_sample_18 | threshold6_mv | 160.679 |
| thresholds | fast_sample_18 | lsb_mv | 52.402 |
| thresholds | fast_sample_18 | offset_mv | 0.436 |
| thresholds | fast_sample_18 | error_lsb | 0.1563 |
| thresholds | fast_sample_18 | op_stepping | 2 |
| thresholds | fast_sample_18 | note | error |
| thresholds | fast_sample_19 | note | gmin stepping |
| thresholds | fast_sample_19 | note | failed |
| thresholds | fast_sample_19 | note | gmin stepping |
| thresholds | fast_sample_19 | note | gmin stepping |
| thresholds | fast_sample_19 | threshold0_mv | -158.798 |
| thresholds | fast_sample_19 | threshold1_mv | -105.890 |
| thresholds | fast_sample_19 | threshold2_mv | -54.786 |
| thresholds | fast_sample_19 | threshold3_mv | 8.211 |
| thresholds | fast_sample_19 | threshold4_mv | 62.678 |
| thresholds | fast_sample_19 | threshold5_mv | 110.624 |
| thresholds | fast_sample_19 | threshold6_mv | 162.775 |
| thresholds | fast_sample_19 | lsb_mv | 54.115 |
| thresholds | fast_sample_19 | offset_mv | 3.545 |
| thresholds | fast_sample_19 | error_lsb | 0.0927 |
| thresholds | fast_sample_19 | op_stepping | 2 |
| thresholds | fast_sample_19 | note | error |
| thresholds | fast_sample_2 | note | gmin stepping |
| thresholds | fast_sample_2 | note | failed |
| thresholds | fast_sample_2 | note | gmin stepping |
| thresholds | fast_sample_2 | note | gmin stepping |
| thresholds | fast_sample_2 | threshold0_mv | -160.139 |
| thresholds | fast_sample_2 | threshold1_mv | -104.434 |
| thresholds | fast_sample_2 | threshold2_mv | -53.196 |
| thresholds | fast_sample_2 | threshold3_mv | 3.190 |
| thresholds | fast_sample_2 | threshold4_mv | 59.334 |
| thresholds | fast_sample_2 | threshold5_mv | 108.506 |
| thresholds | fast_sample_2 | threshold6_mv | 156.477 |
| thresholds | fast_sample_2 | lsb_mv | 53.152 |
| thresholds | fast_sample_2 | offset_mv | 1.391 |
| thresholds | fast_sample_2 | error_lsb | 0.0901 |
| thresholds | fast_sample_2 | op_stepping | 2 |
| thresholds | fast_sample_2 | note | error |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | note | failed |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | note | failed |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | threshold0_mv | -159.169 |
| thresholds | fast_sample_20 | threshold1_mv | -108.613 |
| thresholds | fast_sample_20 | threshold2_mv | -58.335 |
| thresholds | fast_sample_20 | threshold3_mv | -8.769 |
| thresholds | fast_sample_20 | threshold4_mv | 51.354 |
| thresholds | fast_sample_20 | threshold5_mv | 94.489 |
| thresholds | fast_sample_20 | threshold6_mv | 157.749 |
| thresholds | fast_sample_20 | lsb_mv | 52.380 |
| thresholds | fast_sample_20 | offset_mv | -4.471 |
| thresholds | fast_sample_20 | error_lsb | 0.1107 |
| thresholds | fast_sample_20 | op_stepping | 4 |
| thresholds | fast_sample_20 | note | error |
| thresholds | fast_sample_21 | note | gmin stepping |
| thresholds | fast_sample_21 | note | failed |
| thresholds | fast_sample_21 | note | gmin stepping |
| thresholds | fast_sample_21 | note | gmin stepping |
| thresholds | fast_sample_21 | threshold0_mv | -167.838 |
| thresholds | fast_sample_21 | threshold1_mv | -110.316 |
| thresholds | fast_sample_21 | threshold2_mv | -64.410 |
| thresholds | fast_sample_21 | threshold3_mv | 3.043 |
| thresholds | fast_sample_21 | threshold4_mv | 45.879 |
| thresholds | fast_sample_21 | threshold5_mv | 99.666 |
| thresholds | fast_sample_21 | threshold6_mv | 158.490 |
| thresholds | fast_sample_21 | lsb_mv | 53.901 |
| thresholds | fast_sample_21 | offset_mv | -5.070 |
| thresholds | fast_sample_21 | error_lsb | 0.1505 |
| thresholds | fast_sample_21 | op_stepping | 2 |
| thresholds | fast_sample_21 | note | error |
| thresholds | fast_sample_22 | note | gmin stepping |
| thresholds | fast_sample_22 | note | failed |
| thresholds | fast_sample_22 | note | gmin stepping |
| thresholds | fast_sample_22 | note | gmin stepping |
| thresholds | fast_sample_22 | threshold0_mv | -152.720 |
| thresholds | fast_sample_22 | threshold1_mv | -106.918 |
| thresholds | fast_sample_22 | threshold2_mv | -43.790 |
| thresholds | fast_sample_22 | threshold3_mv | 4.155 |
| thresholds | fast_sample_22 | threshold4_mv | 65.627 |
| thresholds | fast_sample_22 | threshold5_mv | 113.807 |
| thresholds | fast_sample_22 | threshold6_mv | 160.603 |
| thresholds | fast_sample_22 | lsb_mv | 53.244 |
| thresholds | fast_sample_22 | offset_mv | 5.823 |
| thresholds | fast_sample_22 | error_lsb | 0.1232 |
| thresholds | fast_sample_22 | op_stepping | 2 |
| thresholds | fast_sample_22 | note | error |
| thresholds | fast_sample_23 | note | gmin stepping |
| thresholds | fast_sample_23 | note | failed |
| thresholds | fast_sample_23 | note | gmin stepping |
| thresholds | fast_sample_23 | note | gmin stepping |
| thresholds | fast_sample_23 | threshold0_mv | -172.978 |
| thresholds | fast_sample_23 | threshold1_mv | -106.755 |
| thresholds | fast_sample_23 | threshold2_mv | -52.831 |
| thresholds | fast_sample_23 | threshold3_mv | -6.048 |
| thresholds | fast_sample_23 | threshold4_mv | 51.535 |
| thresholds | fast_sample_23 | threshold5_mv | 104.899 |
| thresholds | fast_sample_23 | threshold6_mv | 169.373 |
| thresholds | fast_sample_23 | lsb_mv | 55.526 |
| thresholds | fast_sample_23 | offset_mv | -1.829 |
| thresholds | fast_sample_23 | error_lsb | 0.1103 |
| thresholds | fast_sample_23 | op_stepping | 2 |
| thresholds | fast_sample_23 | note | error |
| thresholds | fast_sample_24 | note | gmin stepping |
| thresholds | fast_sample_24 | note | failed |
| thresholds | fast_sample_24 | note | gmin stepping |
| thresholds | fast_sample_24 | note | gmin stepping |
| thresholds | fast_sample_24 | threshold0_mv | -147.406 |
| thresholds | fast_sample_24 | threshold1_mv | -101.953 |
| thresholds | fast_sample_24 | threshold2_mv | -47.103 |
| thresholds | fast_sample_24 | threshold3_mv | -1.731 |
| thresholds | fast_sample_24 | threshold4_mv | 46.494 |
| thresholds | fast_sample_24 | threshold5_mv | 104.692 |
| thresholds | fast_sample_24 | threshold6_mv | 163.400 |
| thresholds | fast_sample_24 | lsb_mv | 51.404 |
| thresholds | fast_sample_24 | offset_mv | 2.342 |
| thresholds | fast_sample_24 | error_lsb | 0.1411 |
| thresholds | fast_sample_24 | op_stepping | 2 |
| thresholds | fast_sample_24 | note | error |
| thresholds | fast_sample_25 | note | gmin stepping |
| thresholds | fast_sample_25 | note | failed |
| thresholds | fast_sample_25 | note | gmin stepping |
| thresholds | fast_sample_25 | note | gmin stepping |
| thresholds | fast_sample_25 | threshold0_mv | -154.803 |
| thresholds | fast_sample_25 | threshold1_mv | -111.618 |
| thresholds | fast_sample_25 | threshold2_mv | -41.562 |
| thresholds | fast_sample_25 | threshold3_mv | 7.412 |
| thresholds | fast_sample_25 | threshold4_mv | 54.171 |
| thresholds | fast_sample_25 | threshold5_mv | 107.948 |
| thresholds | fast_sample_25 | threshold6_mv | 157.866 |
| thresholds | fast_sample_25 | lsb_mv | 52.603 |
| thresholds | fast_sample_25 | offset_mv | 2.773 |
| thresholds | fast_sample_25 | error_lsb | 0.1746 |
| thresholds | fast_sample_25 | op_stepping | 2 |
| thresholds | fast_sample_25 | note | error |
| thresholds | fast_sample_26 | note | gmin stepping |
| thresholds | fast_sample_26 | note | failed |
| thresholds | fast_sample_26 | note | gmin stepping |
| thresholds | fast_sample_26 | note | gmin stepping |
| thresholds | fast_sample_26 | threshold0_mv | -158.020 |
| thresholds | fast_sample_26 | threshold1_mv | -109.921 |
| thresholds | fast_sample_26 | threshold2_mv | -52.067 |
| thresholds | fast_sample_26 | threshold3_mv | -4.837 |
| thresholds | fast_sample_26 | threshold4_mv | 48.492 |
| thresholds | fast_sample_26 | threshold5_mv | 96.714 |
| thresholds | fast_sample_26 | threshold6_mv | 162.123 |
| thresholds | fast_sample_26 | lsb_mv | 52.652 |
| thresholds | fast_sample_26 | offset_mv | -2.503 |
| thresholds | fast_sample_26 | error_lsb | 0.1267 |
| thresholds | fast_sample_26 | op_stepping | 2 |
| thresholds | fast_sample_26 | note | error |
| thresholds | fast_sample_27 | note | gmin stepping |
| thresholds | fast_sample_27 | note | failed |
| thresholds | fast_sample_27 | note | gmin stepping |
| thresholds | fast_sample_27 | note | gmin stepping |
| thresholds | fast_sample_27 | threshold0_mv | -155.483 |
| thresholds | fast_sample_27 | threshold1_mv | -109.600 |
| thresholds | fast_sample_27 | threshold2_mv | -53.060 |
| thresholds | fast_sample_27 | threshold3_mv | -9.505 |
| thresholds | fast_sample_27 | threshold4_mv | 49.350 |
| thresholds | fast_sample_27 | threshold5_mv | 99.701 |
| thresholds | fast_sample_27 | threshold6_mv | 161.023 |
| thresholds | fast_sample_27 | lsb_mv | 52.519 |
| thresholds | fast_sample_27 | offset_mv | -2.511 |
| thresholds | fast_sample_27 | error_lsb | 0.1332 |
| thresholds | fast_sample_27 | op_stepping | 2 |
| thresholds | fast_sample_27 | note | error |
| thresholds | fast_sample_28 | note | gmin stepping |
| thresholds | fast_sample_28 | note | failed |
| thresholds | fast_sample_28 | note | gmin stepping |
| thresholds | fast_sample_28 | note | gmin stepping |
| thresholds | fast_sample_28 | threshold0_mv | -155.858 |
| thresholds | fast_sample_28 | threshold1_mv | -98.994 |
| thresholds | fast_sample_28 | threshold2_mv | -41.725 |
| thresholds | fast_sample_28 | threshold3_mv | 1.993 |
| thresholds | fast_sample_28 | threshold4_mv | 61.771 |
| thresholds | fast_sample_28 | threshold5_mv | 110.348 |
| thresholds | fast_sample_28 | threshold6_mv | 163.698 |
| thresholds | fast_sample_28 | lsb_mv | 52.888 |
| thresholds | fast_sample_28 | offset_mv | 5.890 |
| thresholds | fast_sample_28 | error_lsb | 0.0997 |
| thresholds | fast_sample_28 | op_stepping | 2 |
| thresholds | fast_sample_28 | note | error |
| thresholds | fast_sample_29 | note | gmin stepping |
| thresholds | fast_sample_29 | note | failed |
| thresholds | fast_sample_29 | note | gmin stepping |
| thresholds | fast_sample_29 | note | gmin stepping |
| thresholds | fast_sample_29 | threshold0_mv | -157.344 |
| thresholds | fast_sample_29 | threshold1_mv | -113.118 |
| thresholds | fast_sample_29 | threshold2_mv | -50.962 |
| thresholds | fast_sample_29 | threshold3_mv | 1.366 |
| thresholds | fast_sample_29 | threshold4_mv | 36.884 |
| thresholds | fast_sample_29 | threshold5_mv | 99.291 |
| thresholds | fast_sample_29 | threshold6_mv | 155.550 |
| thresholds | fast_sample_29 | lsb_mv | 51.834 |
| thresholds | fast_sample_29 | offset_mv | -4.047 |
| thresholds | fast_sample_29 | error_lsb | 0.2103 |
| thresholds | fast_sample_29 | op_stepping | 2 |
| thresholds | fast_sample_29 | note | error |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | note | failed |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | threshold0_mv | -158.198 |
| thresholds | fast_sample_3 | threshold1_mv | -108.861 |
| thresholds | fast_sample_3 | threshold2_mv | -58.270 |
| thresholds | fast_sample_3 | threshold3_mv | -0.696 |
| thresholds | fast_sample_3 | threshold4_mv | 47.320 |
| thresholds | fast_sample_3 | threshold5_mv | 96.541 |
| thresholds | fast_sample_3 | threshold6_mv | 162.831 |
| thresholds | fast_sample_3 | lsb_mv | 52.839 |
| thresholds | fast_sample_3 | offset_mv | -2.762 |
| thresholds | fast_sample_3 | error_lsb | 0.1339 |
| thresholds | fast_sample_3 | op_stepping | 2 |
| thresholds | fast_sample_3 | note | error |
| thresholds | fast_sample_30 | note | gmin stepping |
| thresholds | fast_sample_30 | note | failed |
| thresholds | fast_sample_30 | note | gmin stepping |
| thresholds | fast_sample_30 | note | gmin stepping |
| thresholds | fast_sample_30 | threshold0_mv | -152.177 |
| thresholds | fast_sample_30 | threshold1_mv | -109.390 |
| thresholds | fast_sample_30 | threshold2_mv | -56.216 |
| thresholds | fast_sample_30 | threshold3_mv | -0.614 |
| thresholds | fast_sample_30 | threshold4_mv | 50.673 |
| thresholds | fast_sample_30 | threshold5_mv | 95.976 |
| thresholds | fast_sample_30 | threshold6_mv | 171.881 |
| thresholds | fast_sample_30 | lsb_mv | 53.207 |
| thresholds | fast_sample_30 | offset_mv | 0.019 |
| thresholds | fast_sample_30 | error_lsb | 0.2301 |
| thresholds | fast_sample_30 | op_stepping | 2 |
| thresholds | fast_sample_30 | note | error |
| thresholds | fast_sample_4 | note | gmin stepping |
| thresholds | fast_sample_4 | note | failed |
| thresholds | fast_sample_4 | note | gmin stepping |
| thresholds | fast_sample_4 | note | gmin stepping |
| thresholds | fast_sample_4 | threshold0_mv | -161.907 |
| thresholds | fast_sample_4 | threshold1_mv | -101.314 |
| thresholds | fast_sample_4 | threshold2_mv | -52.284 |
| thresholds | fast_sample_4 | threshold3_mv | 7.437 |
| thresholds | fast_sample_4 | threshold4_mv | 58.929 |
| thresholds | fast_sample_4 | threshold5_mv | 106.517 |
| thresholds | fast_sample_4 | threshold6_mv | 158.783 |
| thresholds | fast_sample_4 | lsb_mv | 53.177 |
| thresholds | fast_sample_4 | offset_mv | 2.309 |
| thresholds | fast_sample_4 | error_lsb | 0.0964 |
| thresholds | fast_sample_4 | op_stepping | 2 |
| thresholds | fast_sample_4 | note | error |
| thresholds | fast_sample_5 | note | gmin stepping |
| thresholds | fast_sample_5 | note | failed |
| thresholds | fast_sample_5 | note | gmin stepping |
| thresholds | fast_sample_5 | note | gmin stepping |
| thresholds | fast_sample_5 | threshold0_mv | -162.234 |
| thresholds | fast_sample_5 | threshold1_mv | -116.223 |
| thresholds | fast_sample_5 | threshold2_mv | -72.684 |
| thresholds | fast_sample_5 | threshold3_mv | -15.270 |
| thresholds | fast_sample_5 | threshold4_mv | 53.188 |
| thresholds | fast_sample_5 | threshold5_mv | 107.624 |
| thresholds | fast_sample_5 | threshold6_mv | 165.213 |
| thresholds | fast_sample_5 | lsb_mv | 55.568 |
| thresholds | fast_sample_5 | offset_mv | -5.770 |
| thresholds | fast_sample_5 | error_lsb | 0.2042 |
| thresholds | fast_sample_5 | op_stepping | 2 |
| thresholds | fast_sample_5 | note | error |
| thresholds | fast_sample_6 | note | gmin stepping |
| thresholds | fast_sample_6 | note | failed |
| thresholds | fast_sample_6 | note | gmin stepping |
| thresholds | fast_sample_6 | note | gmin stepping |
| thresholds | fast_sample_6 | threshold0_mv | -154.806 |
| thresholds | fast_sample_6 | threshold1_mv | -94.358 |
| thresholds | fast_sample_6 | threshold2_mv | -44.222 |
| thresholds | fast_sample_6 | threshold3_mv | 8.897 |
| thresholds | fast_sample_6 | threshold4_mv | 60.839 |
| thresholds | fast_sample_6 | threshold5_mv | 112.643 |
| thresholds | fast_sample_6 | threshold6_mv | 176.396 |
| thresholds | fast_sample_6 | lsb_mv | 54.024 |
| thresholds | fast_sample_6 | offset_mv | 9.341 |
| thresholds | fast_sample_6 | error_lsb | 0.0922 |
| thresholds | fast_sample_6 | op_stepping | 2 |
| thresholds | fast_sample_6 | note | error |
| thresholds | fast_sample_7 | note | gmin stepping |
| thresholds | fast_sample_7 | note | failed |
| thresholds | fast_sample_7 | note | gmin stepping |
| thresholds | fast_sample_7 | note | gmin stepping |
| thresholds | fast_sample_7 | threshold0_mv | -162.146 |
| thresholds | fast_sample_7 | threshold1_mv | -104.425 |
| thresholds | fast_sample_7 | threshold2_mv | -54.643 |
| thresholds | fast_sample_7 | threshold3_mv | 4.542 |
| thresholds | fast_sample_7 | threshold4_mv | 58.804 |
| thresholds | fast_sample_7 | threshold5_mv | 95.827 |
| thresholds | fast_sample_7 | threshold6_mv | 155.960 |
| thresholds | fast_sample_7 | lsb_mv | 52.438 |
| thresholds | fast_sample_7 | offset_mv | -0.869 |
| thresholds | fast_sample_7 | error_lsb | 0.1560 |
| thresholds | fast_sample_7 | op_stepping | 2 |
| thresholds | fast_sample_7 | note | error |
| thresholds | fast_sample_8 | note | gmin stepping |
| thresholds | fast_sample_8 | note | failed |
| thresholds | fast_sample_8 | note | gmin stepping |
| thresholds | fast_sample_8 | note | gmin stepping |
| thresholds | fast_sample_8 | threshold0_mv | -151.080 |
| thresholds | fast_sample_8 | threshold1_mv | -103.015 |
| thresholds | fast_sample_8 | threshold2_mv | -36.969 |
| thresholds | fast_sample_8 | threshold3_mv | 3.787 |
| thresholds | fast_sample_8 | threshold4_mv | 57.340 |
| thresholds | fast_sample_8 | threshold5_mv | 104.647 |
| thresholds | fast_sample_8 | threshold6_mv | 167.654 |
| thresholds | fast_sample_8 | lsb_mv | 52.351 |
| thresholds | fast_sample_8 | offset_mv | 6.052 |
| thresholds | fast_sample_8 | error_lsb | 0.1782 |
| thresholds | fast_sample_8 | op_stepping | 2 |
| thresholds | fast_sample_8 | note | error |
| thresholds | fast_sample_9 | note | gmin stepping |
| thresholds | fast_sample_9 | note | failed |
| thresholds | fast_sample_9 | note | gmin stepping |
| thresholds | fast_sample_9 | note | gmin stepping |
| thresholds | fast_sample_9 | threshold0_mv | -159.056 |
| thresholds | fast_sample_9 | threshold1_mv | -94.189 |
| thresholds | fast_sample_9 | threshold2_mv | -57.554 |
| thresholds | fast_sample_9 | threshold3_mv | 4.441 |
| thresholds | fast_sample_9 | threshold4_mv | 54.574 |
| thresholds | fast_sample_9 | threshold5_mv | 113.137 |
| thresholds | fast_sample_9 | threshold6_mv | 162.729 |
| thresholds | fast_sample_9 | lsb_mv | 53.290 |
| thresholds | fast_sample_9 | offset_mv | 3.440 |
| thresholds | fast_sample_9 | error_lsb | 0.1680 |
| thresholds | fast_sample_9 | op_stepping | 2 |
| thresholds | fast_sample_9 | note | error |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | threshold0_mv | -141.895 |
| thresholds | slow | threshold1_mv | -94.579 |
| thresholds | slow | threshold2_mv | -47.281 |
| thresholds | slow | threshold3_mv | -0.000 |
| thresholds | slow | threshold4_mv | 47.281 |
| thresholds | slow | threshold5_mv | 94.579 |
| thresholds | slow | threshold6_mv | 141.895 |
| thresholds | slow | lsb_mv | 47.295 |
| thresholds | slow | offset_mv | 0.000 |
| thresholds | slow | error_lsb | 0.0003 |
| thresholds | slow | op_stepping | 3 |
| thresholds | slow | note | error |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | failed |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | failed |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | failed |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | threshold0_mv | -138.173 |
| thresholds | slow_sample_1 | threshold1_mv | -93.928 |
| thresholds | slow_sample_1 | threshold2_mv | -45.099 |
| thresholds | slow_sample_1 | threshold3_mv | 2.610 |
| thresholds | slow_sample_1 | threshold4_mv | 52.316 |
| thresholds | slow_sample_1 | threshold5_mv | 91.763 |
| thresholds | slow_sample_1 | threshold6_mv | 145.971 |
| thresholds | slow_sample_1 | lsb_mv | 47.187 |
| thresholds | slow_sample_1 | offset_mv | 2.209 |
| thresholds | slow_sample_1 | error_lsb | 0.1021 |
| thresholds | slow_sample_1 | op_stepping | 6 |
| thresholds | slow_sample_1 | note | error |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | failed |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | failed |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | failed |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | threshold0_mv | -138.398 |
| thresholds | slow_sample_10 | threshold1_mv | -103.539 |
| thresholds | slow_sample_10 | threshold2_mv | -46.860 |
| thresholds | slow_sample_10 | threshold3_mv | -1.612 |
| thresholds | slow_sample_10 | threshold4_mv | 42.082 |
| thresholds | slow_sample_10 | threshold5_mv | 91.380 |
| thresholds | slow_sample_10 | threshold6_mv | 137.275 |
| thresholds | slow_sample_10 | lsb_mv | 46.636 |
| thresholds | slow_sample_10 | offset_mv | -2.810 |
| thresholds | slow_sample_10 | error_lsb | 0.1599 |
| thresholds | slow_sample_10 | op_stepping | 6 |
| thresholds | slow_sample_10 | note | error |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | failed |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | failed |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | failed |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | threshold0_mv | -143.808 |
| thresholds | slow_sample_11 | threshold1_mv | -94.878 |
| thresholds | slow_sample_11 | threshold2_mv | -48.436 |
| thresholds | slow_sample_11 | threshold3_mv | -4.073 |
| thresholds | slow_sample_11 | threshold4_mv | 49.075 |
| thresholds | slow_sample_11 | threshold5_mv | 93.380 |
| thresholds | slow_sample_11 | threshold6_mv | 147.136 |
| thresholds | slow_sample_11 | lsb_mv | 48.102 |
| thresholds | slow_sample_11 | offset_mv | -0.229 |
| thresholds | slow_sample_11 | error_lsb | 0.0799 |
| thresholds | slow_sample_11 | op_stepping | 6 |
| thresholds | slow_sample_11 | note | error |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | failed |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | failed |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | failed |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | threshold0_mv | -140.924 |
| thresholds | slow_sample_12 | threshold1_mv | -100.747 |
| thresholds | slow_sample_12 | threshold2_mv | -53.368 |
| thresholds | slow_sample_12 | threshold3_mv | -7.985 |
| thresholds | slow_sample_12 | threshold4_mv | 41.053 |
| thresholds | slow_sample_12 | threshold5_mv | 90.493 |
| thresholds | slow_sample_12 | threshold6_mv | 131.354 |
| thresholds | slow_sample_12 | lsb_mv | 46.205 |
| thresholds | slow_sample_12 | offset_mv | -5.732 |
| thresholds | slow_sample_12 | error_lsb | 0.0826 |
| thresholds | slow_sample_12 | op_stepping | 6 |
| thresholds | slow_sample_12 | note | error |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | failed |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | failed |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | failed |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | threshold0_mv | -148.078 |
| thresholds | slow_sample_13 | threshold1_mv | -95.525 |
| thresholds | slow_sample_13 | threshold2_mv | -52.833 |
| thresholds | slow_sample_13 | threshold3_mv | -4.586 |
| thresholds | slow_sample_13 | threshold4_mv | 43.923 |
| thresholds | slow_sample_13 | threshold5_mv | 96.595 |
| thresholds | slow_sample_13 | threshold6_mv | 138.535 |
| thresholds | slow_sample_13 | lsb_mv | 47.887 |
| thresholds | slow_sample_13 | offset_mv | -3.139 |
| thresholds | slow_sample_13 | error_lsb | 0.0827 |
| thresholds | slow_sample_13 | op_stepping | 6 |
| thresholds | slow_sample_13 | note | error |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | failed |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | failed |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | failed |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | threshold0_mv | -149.101 |
| thresholds | slow_sample_14 | threshold1_mv | -89.444 |
| thresholds | slow_sample_14 | threshold2_mv | -37.967 |
| thresholds | slow_sample_14 | threshold3_mv | 0.972 |
| thresholds | slow_sample_14 | threshold4_mv | 45.990 |
| thresholds | slow_sample_14 | threshold5_mv | 99.160 |
| thresholds | slow_sample_14 | threshold6_mv | 143.462 |
| thresholds | slow_sample_14 | lsb_mv | 47.816 |
| thresholds | slow_sample_14 | offset_mv | 1.867 |
| thresholds | slow_sample_14 | error_lsb | 0.1669 |
| thresholds | slow_sample_14 | op_stepping | 6 |
| thresholds | slow_sample_14 | note | error |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | failed |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | failed |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | failed |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | threshold0_mv | -147.588 |
| thresholds | slow_sample_15 | threshold1_mv | -92.142 |
| thresholds | slow_sample_15 | threshold2_mv | -43.201 |
| thresholds | slow_sample_15 | threshold3_mv | 1.698 |
| thresholds | slow_sample_15 | threshold4_mv | 53.062 |
| thresholds | slow_sample_15 | threshold5_mv | 97.771 |
| thresholds | slow_sample_15 | threshold6_mv | 146.233 |
| thresholds | slow_sample_15 | lsb_mv | 48.484 |
| thresholds | slow_sample_15 | offset_mv | 2.262 |
| thresholds | slow_sample_15 | error_lsb | 0.0907 |
| thresholds | slow_sample_15 | op_stepping | 6 |
| thresholds | slow_sample_15 | note | error |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | failed |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | failed |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | failed |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | threshold0_mv | -147.004 |
| thresholds | slow_sample_16 | threshold1_mv | -91.938 |
| thresholds | slow_sample_16 | threshold2_mv | -45.454 |
| thresholds | slow_sample_16 | threshold3_mv | -0.768 |
| thresholds | slow_sample_16 | threshold4_mv | 46.994 |
| thresholds | slow_sample_16 | threshold5_mv | 96.222 |
| thresholds | slow_sample_16 | threshold6_mv | 137.159 |
| thresholds | slow_sample_16 | lsb_mv | 47.188 |
| thresholds | slow_sample_16 | offset_mv | -0.684 |
| thresholds | slow_sample_16 | error_lsb | 0.1008 |
| thresholds | slow_sample_16 | op_stepping | 6 |
| thresholds | slow_sample_16 | note | error |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | failed |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | failed |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | failed |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | threshold0_mv | -136.907 |
| thresholds | slow_sample_17 | threshold1_mv | -92.346 |
| thresholds | slow_sample_17 | threshold2_mv | -45.387 |
| thresholds | slow_sample_17 | threshold3_mv | 8.081 |
| thresholds | slow_sample_17 | threshold4_mv | 47.071 |
| thresholds | slow_sample_17 | threshold5_mv | 99.430 |
| thresholds | slow_sample_17 | threshold6_mv | 145.491 |
| thresholds | slow_sample_17 | lsb_mv | 47.257 |
| thresholds | slow_sample_17 | offset_mv | 3.633 |
| thresholds | slow_sample_17 | error_lsb | 0.0941 |
| thresholds | slow_sample_17 | op_stepping | 6 |
| thresholds | slow_sample_17 | note | error |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | failed |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | failed |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | failed |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | threshold0_mv | -139.564 |
| thresholds | slow_sample_18 | threshold1_mv | -92.400 |
| thresholds | slow_sample_18 | threshold2_mv | -44.618 |
| thresholds | slow_sample_18 | threshold3_mv | -2.328 |
| thresholds | slow_sample_18 | threshold4_mv | 42.394 |
| thresholds | slow_sample_18 | threshold5_mv | 96.643 |
| thresholds | slow_sample_18 | threshold6_mv | 143.371 |
| thresholds | slow_sample_18 | lsb_mv | 46.925 |
| thresholds | slow_sample_18 | offset_mv | 0.500 |
| thresholds | slow_sample_18 | error_lsb | 0.1072 |
| thresholds | slow_sample_18 | op_stepping | 6 |
| thresholds | slow_sample_18 | note | error |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | failed |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | failed |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | failed |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | threshold0_mv | -142.037 |
| thresholds | slow_sample_19 | threshold1_mv | -94.290 |
| thresholds | slow_sample_19 | threshold2_mv | -48.220 |
| thresholds | slow_sample_19 | threshold3_mv | 6.148 |
| thresholds | slow_sample_19 | threshold4_mv | 53.891 |
| thresholds | slow_sample_19 | threshold5_mv | 97.564 |
| thresholds | slow_sample_19 | threshold6_mv | 144.345 |
| thresholds | slow_sample_19 | lsb_mv | 48.035 |
| thresholds | slow_sample_19 | offset_mv | 2.486 |
| thresholds | slow_sample_19 | error_lsb | 0.0762 |
| thresholds | slow_sample_19 | op_stepping | 6 |
| thresholds | slow_sample_19 | note | error |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | failed |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | failed |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | failed |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | threshold0_mv | -141.752 |
| thresholds | slow_sample_2 | threshold1_mv | -93.951 |
| thresholds | slow_sample_2 | threshold2_mv | -47.362 |
| thresholds | slow_sample_2 | threshold3_mv | 2.658 |
| thresholds | slow_sample_2 | threshold4_mv | 51.711 |
| thresholds | slow_sample_2 | threshold5_mv | 96.542 |
| thresholds | slow_sample_2 | threshold6_mv | 140.521 |
| thresholds | slow_sample_2 | lsb_mv | 47.388 |
| thresholds | slow_sample_2 | offset_mv | 1.195 |
| thresholds | slow_sample_2 | error_lsb | 0.0660 |
| thresholds | slow_sample_2 | op_stepping | 6 |
| thresholds | slow_sample_2 | note | error |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | failed |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | failed |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | failed |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | threshold0_mv | -143.315 |
| thresholds | slow_sample_20 | threshold1_mv | -95.919 |
| thresholds | slow_sample_20 | threshold2_mv | -50.000 |
| thresholds | slow_sample_20 | threshold3_mv | -6.202 |
| thresholds | slow_sample_20 | threshold4_mv | 47.139 |
| thresholds | slow_sample_20 | threshold5_mv | 86.023 |
| thresholds | slow_sample_20 | threshold6_mv | 141.619 |
| thresholds | slow_sample_20 | lsb_mv | 46.994 |
| thresholds | slow_sample_20 | offset_mv | -2.951 |
| thresholds | slow_sample_20 | error_lsb | 0.1067 |
| thresholds | slow_sample_20 | op_stepping | 6 |
| thresholds | slow_sample_20 | note | error |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | failed |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | failed |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | failed |
| thresholds | slow_sample_21 | note | source stepping |
| thresholds | slow_sample_21 | note | failed |
| thresholds | slow_sample_21 | threshold0_mv | -148.017 |
| thresholds | slow_sample_21 | threshold1_mv | -98.237 |
| thresholds | slow_sample_21 | threshold2_mv | -54.868 |
| thresholds | slow_sample_21 | threshold3_mv | 1.162 |
| thresholds | slow_sample_21 | threshold4_mv | 42.486 |
| thresholds | slow_sample_21 | threshold5_mv | 89.436 |
| thresholds | slow_sample_21 | threshold6_mv | 141.562 |
| thresholds | slow_sample_21 | lsb_mv | 47.909 |
| thresholds | slow_sample_21 | offset_mv | -3.782 |
| thresholds | slow_sample_21 | error_lsb | 0.1032 |
| thresholds | slow_sample_21 | op_stepping | 5 |
| thresholds | slow_sample_21 | note | error |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | failed |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | failed |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | failed |
| thresholds | slow_sample_22 | note | source stepping |
| thresholds | slow_sample_22 | note | failed |
| thresholds | slow_sample_22 | threshold0_mv | -137.557 |
| thresholds | slow_sample_22 | threshold1_mv | -94.288 |
| thresholds | slow_sample_22 | threshold2_mv | -41.082 |
| thresholds | slow_sample_22 | threshold3_mv | 2.848 |
| thresholds | slow_sample_22 | threshold4_mv | 55.566 |
| thresholds | slow_sample_22 | threshold5_mv | 100.565 |
| thresholds | slow_sample_22 | threshold6_mv | 143.094 |
| thresholds | slow_sample_22 | lsb_mv | 47.440 |
| thresholds | slow_sample_22 | offset_mv | 4.164 |
| thresholds | slow_sample_22 | error_lsb | 0.0835 |
| thresholds | slow_sample_22 | op_stepping | 5 |
| thresholds | slow_sample_22 | note | error |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | failed |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | failed |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | failed |
| thresholds | slow_sample_23 | note | source stepping |
| thresholds | slow_sample_23 | note | failed |
| thresholds | slow_sample_23 | threshold0_mv | -150.799 |
| thresholds | slow_sample_23 | threshold1_mv | -95.129 |
| thresholds | slow_sample_23 | threshold2_mv | -46.960 |
| thresholds | slow_sample_23 | threshold3_mv | -4.202 |
| thresholds | slow_sample_23 | threshold4_mv | 46.033 |
| thresholds | slow_sample_23 | threshold5_mv | 93.605 |
| thresholds | slow_sample_23 | threshold6_mv | 148.223 |
| thresholds | slow_sample_23 | lsb_mv | 48.840 |
| thresholds | slow_sample_23 | offset_mv | -1.318 |
| thresholds | slow_sample_23 | error_lsb | 0.0792 |
| thresholds | slow_sample_23 | op_stepping | 5 |
| thresholds | slow_sample_23 | note | error |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | failed |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | failed |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | failed |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | threshold0_mv | -134.226 |
| thresholds | slow_sample_24 | threshold1_mv | -91.591 |
| thresholds | slow_sample_24 | threshold2_mv | -43.352 |
| thresholds | slow_sample_24 | threshold3_mv | -0.240 |
| thresholds | slow_sample_24 | threshold4_mv | 42.996 |
| thresholds | slow_sample_24 | threshold5_mv | 93.309 |
| thresholds | slow_sample_24 | threshold6_mv | 145.568 |
| thresholds | slow_sample_24 | lsb_mv | 46.269 |
| thresholds | slow_sample_24 | offset_mv | 1.780 |
| thresholds | slow_sample_24 | error_lsb | 0.1092 |
| thresholds | slow_sample_24 | op_stepping | 6 |
| thresholds | slow_sample_24 | note | error |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | failed |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | failed |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | failed |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | threshold0_mv | -138.351 |
| thresholds | slow_sample_25 | threshold1_mv | -98.045 |
| thresholds | slow_sample_25 | threshold2_mv | -39.613 |
| thresholds | slow_sample_25 | threshold3_mv | 5.557 |
| thresholds | slow_sample_25 | threshold4_mv | 48.034 |
| thresholds | slow_sample_25 | threshold5_mv | 96.034 |
| thresholds | slow_sample_25 | threshold6_mv | 142.232 |
| thresholds | slow_sample_25 | lsb_mv | 47.056 |
| thresholds | slow_sample_25 | offset_mv | 2.264 |
| thresholds | slow_sample_25 | error_lsb | 0.1317 |
| thresholds | slow_sample_25 | op_stepping | 6 |
| thresholds | slow_sample_25 | note | error |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | failed |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | failed |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | failed |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | threshold0_mv | -140.711 |
| thresholds | slow_sample_26 | threshold1_mv | -96.834 |
| thresholds | slow_sample_26 | threshold2_mv | -47.774 |
| thresholds | slow_sample_26 | threshold3_mv | -2.872 |
| thresholds | slow_sample_26 | threshold4_mv | 44.572 |
| thresholds | slow_sample_26 | threshold5_mv | 88.228 |
| thresholds | slow_sample_26 | threshold6_mv | 144.650 |
| thresholds | slow_sample_26 | lsb_mv | 47.091 |
| thresholds | slow_sample_26 | offset_mv | -1.535 |
| thresholds | slow_sample_26 | error_lsb | 0.1043 |
| thresholds | slow_sample_26 | op_stepping | 6 |
| thresholds | slow_sample_26 | note | error |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | failed |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | failed |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | failed |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | threshold0_mv | -140.488 |
| thresholds | slow_sample_27 | threshold1_mv | -96.436 |
| thresholds | slow_sample_27 | threshold2_mv | -47.796 |
| thresholds | slow_sample_27 | threshold3_mv | -6.413 |
| thresholds | slow_sample_27 | threshold4_mv | 44.745 |
| thresholds | slow_sample_27 | threshold5_mv | 89.882 |
| thresholds | slow_sample_27 | threshold6_mv | 143.679 |
| thresholds | slow_sample_27 | lsb_mv | 47.060 |
| thresholds | slow_sample_27 | offset_mv | -1.832 |
| thresholds | slow_sample_27 | error_lsb | 0.0973 |
| thresholds | slow_sample_27 | op_stepping | 6 |
| thresholds | slow_sample_27 | note | error |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | failed |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | failed |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | failed |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | threshold0_mv | -139.303 |
| thresholds | slow_sample_28 | threshold1_mv | -90.164 |
| thresholds | slow_sample_28 | threshold2_mv | -40.010 |
| thresholds | slow_sample_28 | threshold3_mv | 1.585 |
| thresholds | slow_sample_28 | threshold4_mv | 52.710 |
| thresholds | slow_sample_28 | threshold5_mv | 97.215 |
| thresholds | slow_sample_28 | threshold6_mv | 144.837 |
| thresholds | slow_sample_28 | lsb_mv | 47.139 |
| thresholds | slow_sample_28 | offset_mv | 3.839 |
| thresholds | slow_sample_28 | error_lsb | 0.0698 |
| thresholds | slow_sample_28 | op_stepping | 6 |
| thresholds | slow_sample_28 | note | error |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | failed |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | failed |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | failed |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | failed |
| thresholds | slow_sample_29 | note | source stepping |
| thresholds | slow_sample_29 | note | failed |
| thresholds | slow_sample_29 | threshold0_mv | -141.399 |
| thresholds | slow_sample_29 | threshold1_mv | -99.614 |
| thresholds | slow_sample_29 | threshold2_mv | -46.506 |
| thresholds | slow_sample_29 | threshold3_mv | -0.381 |
| thresholds | slow_sample_29 | threshold4_mv | 35.337 |
| thresholds | slow_sample_29 | threshold5_mv | 91.189 |
| thresholds | slow_sample_29 | threshold6_mv | 138.836 |
| thresholds | slow_sample_29 | lsb_mv | 46.577 |
| thresholds | slow_sample_29 | offset_mv | -3.220 |
| thresholds | slow_sample_29 | error_lsb | 0.1722 |
| thresholds | slow_sample_29 | op_stepping | 7 |
| thresholds | slow_sample_29 | note | error |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | failed |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | failed |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | failed |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | threshold0_mv | -141.770 |
| thresholds | slow_sample_3 | threshold1_mv | -97.117 |
| thresholds | slow_sample_3 | threshold2_mv | -51.374 |
| thresholds | slow_sample_3 | threshold3_mv | -0.743 |
| thresholds | slow_sample_3 | threshold4_mv | 43.164 |
| thresholds | slow_sample_3 | threshold5_mv | 87.950 |
| thresholds | slow_sample_3 | threshold6_mv | 143.567 |
| thresholds | slow_sample_3 | lsb_mv | 47.167 |
| thresholds | slow_sample_3 | offset_mv | -2.332 |
| thresholds | slow_sample_3 | error_lsb | 0.0932 |
| thresholds | slow_sample_3 | op_stepping | 6 |
| thresholds | slow_sample_3 | note | error |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | failed |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | failed |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | failed |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | threshold0_mv | -138.157 |
| thresholds | slow_sample_30 | threshold1_mv | -97.073 |
| thresholds | slow_sample_30 | threshold2_mv | -49.286 |
| thresholds | slow_sample_30 | threshold3_mv | -0.023 |
| thresholds | slow_sample_30 | threshold4_mv | 46.092 |
| thresholds | slow_sample_30 | threshold5_mv | 88.033 |
| thresholds | slow_sample_30 | threshold6_mv | 150.728 |
| thresholds | slow_sample_30 | lsb_mv | 47.580 |
| thresholds | slow_sample_30 | offset_mv | 0.045 |
| thresholds | slow_sample_30 | error_lsb | 0.1669 |
| thresholds | slow_sample_30 | op_stepping | 6 |
| thresholds | slow_sample_30 | note | error |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | failed |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | failed |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | failed |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | threshold0_mv | -144.246 |
| thresholds | slow_sample_4 | threshold1_mv | -91.442 |
| thresholds | slow_sample_4 | threshold2_mv | -46.412 |
| thresholds | slow_sample_4 | threshold3_mv | 5.141 |
| thresholds | slow_sample_4 | threshold4_mv | 51.489 |
| thresholds | slow_sample_4 | threshold5_mv | 94.968 |
| thresholds | slow_sample_4 | threshold6_mv | 142.515 |
| thresholds | slow_sample_4 | lsb_mv | 47.536 |
| thresholds | slow_sample_4 | offset_mv | 1.716 |
| thresholds | slow_sample_4 | error_lsb | 0.0720 |
| thresholds | slow_sample_4 | op_stepping | 6 |
| thresholds | slow_sample_4 | note | error |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | failed |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | failed |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | failed |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | threshold0_mv | -144.619 |
| thresholds | slow_sample_5 | threshold1_mv | -102.200 |
| thresholds | slow_sample_5 | threshold2_mv | -60.073 |
| thresholds | slow_sample_5 | threshold3_mv | -9.860 |
| thresholds | slow_sample_5 | threshold4_mv | 46.937 |
| thresholds | slow_sample_5 | threshold5_mv | 94.977 |
| thresholds | slow_sample_5 | threshold6_mv | 146.074 |
| thresholds | slow_sample_5 | lsb_mv | 49.051 |
| thresholds | slow_sample_5 | offset_mv | -4.109 |
| thresholds | slow_sample_5 | error_lsb | 0.1409 |
| thresholds | slow_sample_5 | op_stepping | 6 |
| thresholds | slow_sample_5 | note | error |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | failed |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | failed |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | failed |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | threshold0_mv | -139.192 |
| thresholds | slow_sample_6 | threshold1_mv | -85.959 |
| thresholds | slow_sample_6 | threshold2_mv | -41.833 |
| thresholds | slow_sample_6 | threshold3_mv | 5.958 |
| thresholds | slow_sample_6 | threshold4_mv | 52.374 |
| thresholds | slow_sample_6 | threshold5_mv | 99.295 |
| thresholds | slow_sample_6 | threshold6_mv | 153.277 |
| thresholds | slow_sample_6 | lsb_mv | 47.933 |
| thresholds | slow_sample_6 | offset_mv | 6.274 |
| thresholds | slow_sample_6 | error_lsb | 0.0758 |
| thresholds | slow_sample_6 | op_stepping | 6 |
| thresholds | slow_sample_6 | note | error |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | failed |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | failed |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | failed |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | threshold0_mv | -144.783 |
| thresholds | slow_sample_7 | threshold1_mv | -93.671 |
| thresholds | slow_sample_7 | threshold2_mv | -48.517 |
| thresholds | slow_sample_7 | threshold3_mv | 3.002 |
| thresholds | slow_sample_7 | threshold4_mv | 50.516 |
| thresholds | slow_sample_7 | threshold5_mv | 87.723 |
| thresholds | slow_sample_7 | threshold6_mv | 140.214 |
| thresholds | slow_sample_7 | lsb_mv | 47.029 |
| thresholds | slow_sample_7 | offset_mv | -0.788 |
| thresholds | slow_sample_7 | error_lsb | 0.1179 |
| thresholds | slow_sample_7 | op_stepping | 6 |
| thresholds | slow_sample_7 | note | error |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | failed |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | failed |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | failed |
| thresholds | slow_sample_8 | note | source stepping |
| thresholds | slow_sample_8 | note | failed |
| thresholds | slow_sample_8 | threshold0_mv | -135.759 |
| thresholds | slow_sample_8 | threshold1_mv | -92.576 |
| thresholds | slow_sample_8 | threshold2_mv | -38.276 |
| thresholds | slow_sample_8 | threshold3_mv | 2.077 |
| thresholds | slow_sample_8 | threshold4_mv | 50.178 |
| thresholds | slow_sample_8 | threshold5_mv | 93.406 |
| thresholds | slow_sample_8 | threshold6_mv | 147.198 |
| thresholds | slow_sample_8 | lsb_mv | 46.760 |
| thresholds | slow_sample_8 | offset_mv | 3.750 |
| thresholds | slow_sample_8 | error_lsb | 0.1013 |
| thresholds | slow_sample_8 | op_stepping | 5 |
| thresholds | slow_sample_8 | note | error |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | failed |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | failed |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | failed |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | threshold0_mv | -141.465 |
| thresholds | slow_sample_9 | threshold1_mv | -86.971 |
| thresholds | slow_sample_9 | threshold2_mv | -49.802 |
| thresholds | slow_sample_9 | threshold3_mv | 3.933 |
| thresholds | slow_sample_9 | threshold4_mv | 49.330 |
| thresholds | slow_sample_9 | threshold5_mv | 100.124 |
| thresholds | slow_sample_9 | threshold6_mv | 144.653 |
| thresholds | slow_sample_9 | lsb_mv | 47.560 |
| thresholds | slow_sample_9 | offset_mv | 2.829 |
| thresholds | slow_sample_9 | error_lsb | 0.1119 |
| thresholds | slow_sample_9 | op_stepping | 6 |
| thresholds | slow_sample_9 | note | error |
| thresholds | tt | note | gmin stepping |
| thresholds | tt | note | failed |
| thresholds | tt | note | gmin stepping |
| thresholds | tt | note | gmin stepping |
| thresholds | tt | note | gmin stepping |
| thresholds | tt | note | failed |
| thresholds | tt | note | gmin stepping |
| thresholds | tt | note | failed |
| thresholds | tt | note | source stepping |
| thresholds | tt | note | failed |
| thresholds | tt | note | timestep too small |
| thresholds | tt | note | Error |
| thresholds | tt | note | Timestep too small |
| thresholds | tt | note | Error |
| thresholds | tt_sample_1 | note | gmin stepping |
| thresholds | tt_sample_1 | note | failed |
| thresholds | tt_sample_1 | note | gmin stepping |
| thresholds | tt_sample_1 | note | gmin stepping |
| thresholds | tt_sample_1 | threshold0_mv | -144.701 |
| thresholds | tt_sample_1 | threshold1_mv | -99.343 |
| thresholds | tt_sample_1 | threshold2_mv | -47.940 |
| thresholds | tt_sample_1 | threshold3_mv | 3.189 |
| thresholds | tt_sample_1 | threshold4_mv | 55.700 |
| thresholds | tt_sample_1 | threshold5_mv | 96.717 |
| thresholds | tt_sample_1 | threshold6_mv | 154.981 |
| thresholds | tt_sample_1 | lsb_mv | 49.814 |
| thresholds | tt_sample_1 | offset_mv | 2.657 |
| thresholds | tt_sample_1 | error_lsb | 0.1118 |
| thresholds | tt_sample_1 | op_stepping | 2 |
| thresholds | tt_sample_1 | note | error |
| thresholds | tt_sample_10 | note | gmin stepping |
| thresholds | tt_sample_10 | note | failed |
| thresholds | tt_sample_10 | note | gmin stepping |
| thresholds | tt_sample_10 | note | gmin stepping |
| thresholds | tt_sample_10 | threshold0_mv | -146.275 |
| thresholds | tt_sample_10 | threshold1_mv | -111.195 |
| thresholds | tt_sample_10 | threshold2_mv | -48.899 |
| thresholds | tt_sample_10 | threshold3_mv | -1.721 |
| thresholds | tt_sample_10 | threshold4_mv | 43.143 |
| thresholds | tt_sample_10 | threshold5_mv | 96.129 |
| thresholds | tt_sample_10 | threshold6_mv | 144.345 |
| thresholds | tt_sample_10 | lsb_mv | 49.234 |
| thresholds | tt_sample_10 | offset_mv | -3.496 |
| thresholds | tt_sample_10 | error_lsb | 0.1875 |
| thresholds | tt_sample_10 | op_stepping | 2 |
| thresholds | tt_sample_10 | note | error |
| thresholds | tt_sample_11 | note | gmin stepping |
| thresholds | tt_sample_11 | note | failed |
| thresholds | tt_sample_11 | note | gmin stepping |
| thresholds | tt_sample_11 | note | gmin stepping |
| thresholds | tt_sample_11 | threshold0_mv | -152.427 |
| thresholds | tt_sample_11 | threshold1_mv | -100.399 |
| thresholds | tt_sample_11 | threshold2_mv | -51.583 |
| thresholds | tt_sample_11 | threshold3_mv | -5.307 |
| thresholds | tt_sample_11 | threshold4_mv | 51.507 |
| thresholds | tt_sample_11 | threshold5_mv | 98.667 |
| thresholds | tt_sample_11 | threshold6_mv | 156.314 |
| thresholds | tt_sample_11 | lsb_mv | 50.980 |
| thresholds | tt_sample_11 | offset_mv | -0.461 |
| thresholds | tt_sample_11 | error_lsb | 0.0951 |
| thresholds | tt_sample_11 | op_stepping | 2 |
| thresholds | tt_sample_11 | note | error |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | note | failed |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | note | failed |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | note | failed |
| thresholds | tt_sample_12 | note | source stepping |
| thresholds | tt_sample_12 | note | failed |
| thresholds | tt_sample_12 | note | timestep too small |
| thresholds | tt_sample_12 | note | Error |
| thresholds | tt_sample_12 | note | Timestep too small |
| thresholds | tt_sample_12 | note | Error |
| thresholds | tt_sample_13 | note | gmin stepping |
| thresholds | tt_sample_13 | note | failed |
| thresholds | tt_sample_13 | note | gmin stepping |
| thresholds | tt_sample_13 | note | failed |
| thresholds | tt_sample_13 | note | source stepping |
| thresholds | tt_sample_13 | note | failed |
| thresholds | tt_sample_13 | note | timestep too small |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Timestep too small |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_13 | note | Error |
| thresholds | tt_sample_14 | note | gmin stepping |
| thresholds | tt_sample_14 | note | failed |
| thresholds | tt_sample_14 | note | gmin stepping |
| thresholds | tt_sample_14 | note | gmin stepping |
| thresholds | tt_sample_14 | threshold0_mv | -158.949 |
| thresholds | tt_sample_14 | threshold1_mv | -94.027 |
| thresholds | tt_sample_14 | threshold2_mv | -38.141 |
| thresholds | tt_sample_14 | threshold3_mv | 1.514 |
| thresholds | tt_sample_14 | threshold4_mv | 48.621 |
| thresholds | tt_sample_14 | threshold5_mv | 106.014 |
| thresholds | tt_sample_14 | threshold6_mv | 151.449 |
| thresholds | tt_sample_14 | lsb_mv | 50.644 |
| thresholds | tt_sample_14 | offset_mv | 2.354 |
| thresholds | tt_sample_14 | error_lsb | 0.2004 |
| thresholds | tt_sample_14 | op_stepping | 2 |
| thresholds | tt_sample_14 | note | error |
| thresholds | tt_sample_15 | note | gmin stepping |
| thresholds | tt_sample_15 | note | failed |
| thresholds | tt_sample_15 | note | gmin stepping |
| thresholds | tt_sample_15 | note | failed |
| thresholds | tt_sample_15 | note | source stepping |
| thresholds | tt_sample_15 | note | failed |
| thresholds | tt_sample_15 | note | timestep too small |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Timestep too small |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_15 | note | Error |
| thresholds | tt_sample_16 | note | gmin stepping |
| thresholds | tt_sample_16 | note | failed |
| thresholds | tt_sample_16 | note | gmin stepping |
| thresholds | tt_sample_16 | note | gmin stepping |
| thresholds | tt_sample_16 | threshold0_mv | -156.141 |
| thresholds | tt_sample_16 | threshold1_mv | -96.517 |
| thresholds | tt_sample_16 | threshold2_mv | -47.773 |
| thresholds | tt_sample_16 | threshold3_mv | -0.700 |
| thresholds | tt_sample_16 | threshold4_mv | 49.256 |
| thresholds | tt_sample_16 | threshold5_mv | 102.163 |
| thresholds | tt_sample_16 | threshold6_mv | 143.924 |
| thresholds | tt_sample_16 | lsb_mv | 49.807 |
| thresholds | tt_sample_16 | offset_mv | -0.827 |
| thresholds | tt_sample_16 | error_lsb | 0.1183 |
| thresholds | tt_sample_16 | op_stepping | 2 |
| thresholds | tt_sample_16 | note | error |
| thresholds | tt_sample_17 | note | gmin stepping |
| thresholds | tt_sample_17 | note | failed |
| thresholds | tt_sample_17 | note | gmin stepping |
| thresholds | tt_sample_17 | note | failed |
| thresholds | tt_sample_17 | note | source stepping |
| thresholds | tt_sample_17 | note | failed |
| thresholds | tt_sample_17 | note | timestep too small |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Timestep too small |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_17 | note | Error |
| thresholds | tt_sample_18 | note | gmin stepping |
| thresholds | tt_sample_18 | note | failed |
| thresholds | tt_sample_18 | note | gmin stepping |
| thresholds | tt_sample_18 | note | gmin stepping |
| thresholds | tt_sample_18 | threshold0_mv | -147.018 |
| thresholds | tt_sample_18 | threshold1_mv | -98.077 |
| thresholds | tt_sample_18 | threshold2_mv | -46.539 |
| thresholds | tt_sample_18 | threshold3_mv | -2.958 |
| thresholds | tt_sample_18 | threshold4_mv | 43.400 |
| thresholds | tt_sample_18 | threshold5_mv | 102.803 |
| thresholds | tt_sample_18 | threshold6_mv | 151.768 |
| thresholds | tt_sample_18 | lsb_mv | 49.573 |
| thresholds | tt_sample_18 | offset_mv | 0.483 |
| thresholds | tt_sample_18 | error_lsb | 0.1343 |
| thresholds | tt_sample_18 | op_stepping | 2 |
| thresholds | tt_sample_18 | note | error |
| thresholds | tt_sample_19 | note | gmin stepping |
| thresholds | tt_sample_19 | note | failed |
| thresholds | tt_sample_19 | note | gmin stepping |
| thresholds | tt_sample_19 | note | gmin stepping |
| thresholds | tt_sample_19 | threshold0_mv | -150.323 |
| thresholds | tt_sample_19 | threshold1_mv | -100.027 |
| thresholds | tt_sample_19 | threshold2_mv | -51.365 |
| thresholds | tt_sample_19 | threshold3_mv | 7.299 |
| thresholds | tt_sample_19 | threshold4_mv | 58.368 |
| thresholds | tt_sample_19 | threshold5_mv | 104.036 |
| thresholds | tt_sample_19 | threshold6_mv | 153.610 |
| thresholds | tt_sample_19 | lsb_mv | 51.059 |
| thresholds | tt_sample_19 | offset_mv | 3.086 |
| thresholds | tt_sample_19 | error_lsb | 0.0827 |
| thresholds | tt_sample_19 | op_stepping | 2 |
| thresholds | tt_sample_19 | note | error |
| thresholds | tt_sample_2 | note | gmin stepping |
| thresholds | tt_sample_2 | note | failed |
| thresholds | tt_sample_2 | note | gmin stepping |
| thresholds | tt_sample_2 | note | gmin stepping |
| thresholds | tt_sample_2 | threshold0_mv | -150.719 |
| thresholds | tt_sample_2 | threshold1_mv | -98.997 |
| thresholds | tt_sample_2 | threshold2_mv | -50.134 |
| thresholds | tt_sample_2 | threshold3_mv | 3.024 |
| thresholds | tt_sample_2 | threshold4_mv | 55.579 |
| thresholds | tt_sample_2 | threshold5_mv | 102.601 |
| thresholds | tt_sample_2 | threshold6_mv | 148.489 |
| thresholds | tt_sample_2 | lsb_mv | 50.233 |
| thresholds | tt_sample_2 | offset_mv | 1.406 |
| thresholds | tt_sample_2 | error_lsb | 0.0784 |
| thresholds | tt_sample_2 | op_stepping | 2 |
| thresholds | tt_sample_2 | note | error |
| thresholds | tt_sample_20 | note | gmin stepping |
| thresholds | tt_sample_20 | note | failed |
| thresholds | tt_sample_20 | note | gmin stepping |
| thresholds | tt_sample_20 | note | gmin stepping |
| thresholds | tt_sample_20 | threshold0_mv | -151.171 |
| thresholds | tt_sample_20 | threshold1_mv | -101.893 |
| thresholds | tt_sample_20 | threshold2_mv | -54.116 |
| thresholds | tt_sample_20 | threshold3_mv | -7.623 |
| thresholds | tt_sample_20 | threshold4_mv | 49.308 |
| thresholds | tt_sample_20 | threshold5_mv | 89.834 |
| thresholds | tt_sample_20 | threshold6_mv | 149.523 |
| thresholds | tt_sample_20 | lsb_mv | 49.606 |
| thresholds | tt_sample_20 | offset_mv | -3.734 |
| thresholds | tt_sample_20 | error_lsb | 0.1138 |
| thresholds | tt_sample_20 | op_stepping | 2 |
| thresholds | tt_sample_20 | note | error |
| thresholds | tt_sample_21 | note | gmin stepping |
| thresholds | tt_sample_21 | note | failed |
| thresholds | tt_sample_21 | note | gmin stepping |
| thresholds | tt_sample_21 | note | gmin stepping |
| thresholds | tt_sample_21 | threshold0_mv | -157.926 |
| thresholds | tt_sample_21 | threshold1_mv | -104.344 |
| thresholds | tt_sample_21 | threshold2_mv | -59.622 |
| thresholds | tt_sample_21 | threshold3_mv | 2.086 |
| thresholds | tt_sample_21 | threshold4_mv | 44.053 |
| thresholds | tt_sample_21 | threshold5_mv | 94.343 |
| thresholds | tt_sample_21 | threshold6_mv | 150.099 |
| thresholds | tt_sample_21 | lsb_mv | 50.897 |
| thresholds | tt_sample_21 | offset_mv | -4.473 |
| thresholds | tt_sample_21 | error_lsb | 0.1289 |
| thresholds | tt_sample_21 | op_stepping | 2 |
| thresholds | tt_sample_21 | note | error |
| thresholds | tt_sample_22 | note | gmin stepping |
| thresholds | tt_sample_22 | note | failed |
| thresholds | tt_sample_22 | note | gmin stepping |
| thresholds | tt_sample_22 | note | gmin stepping |
| thresholds | tt_sample_22 | note | gmin stepping |
| thresholds | tt_sample_22 | note | failed |
| thresholds | tt_sample_22 | note | gmin stepping |
| thresholds | tt_sample_22 | note | gmin stepping |
| thresholds | tt_sample_22 | threshold0_mv | -144.720 |
| thresholds | tt_sample_22 | threshold1_mv | -100.449 |
| thresholds | tt_sample_22 | threshold2_mv | -42.325 |
| thresholds | tt_sample_22 | threshold3_mv | 3.525 |
| thresholds | tt_sample_22 | threshold4_mv | 60.526 |
| thresholds | tt_sample_22 | threshold5_mv | 107.094 |
| thresholds | tt_sample_22 | threshold6_mv | 151.726 |
| thresholds | tt_sample_22 | lsb_mv | 50.260 |
| thresholds | tt_sample_22 | offset_mv | 5.054 |
| thresholds | tt_sample_22 | error_lsb | 0.1037 |
| thresholds | tt_sample_22 | op_stepping | 4 |
| thresholds | tt_sample_22 | note | error |
| thresholds | tt_sample_23 | note | gmin stepping |
| thresholds | tt_sample_23 | note | failed |
| thresholds | tt_sample_23 | note | gmin stepping |
| thresholds | tt_sample_23 | note | gmin stepping |
| thresholds | tt_sample_23 | threshold0_mv | -161.602 |
| thresholds | tt_sample_23 | threshold1_mv | -100.801 |
| thresholds | tt_sample_23 | threshold2_mv | -49.819 |
| thresholds | tt_sample_23 | threshold3_mv | -5.259 |
| thresholds | tt_sample_23 | threshold4_mv | 48.699 |
| thresholds | tt_sample_23 | threshold5_mv | 99.237 |
| thresholds | tt_sample_23 | threshold6_mv | 158.445 |
| thresholds | tt_sample_23 | lsb_mv | 52.098 |
| thresholds | tt_sample_23 | offset_mv | -1.586 |
| thresholds | tt_sample_23 | error_lsb | 0.0956 |
| thresholds | tt_sample_23 | op_stepping | 2 |
| thresholds | tt_sample_23 | note | error |
| thresholds | tt_sample_24 | note | gmin stepping |
| thresholds | tt_sample_24 | note | failed |
| thresholds | tt_sample_24 | note | gmin stepping |
| thresholds | tt_sample_24 | note | gmin stepping |
| thresholds | tt_sample_24 | threshold0_mv | -141.001 |
| thresholds | tt_sample_24 | threshold1_mv | -96.397 |
| thresholds | tt_sample_24 | threshold2_mv | -45.156 |
| thresholds | tt_sample_24 | threshold3_mv | -0.875 |
| thresholds | tt_sample_24 | threshold4_mv | 44.690 |
| thresholds | tt_sample_24 | threshold5_mv | 98.809 |
| thresholds | tt_sample_24 | threshold6_mv | 154.220 |
| thresholds | tt_sample_24 | lsb_mv | 48.783 |
| thresholds | tt_sample_24 | offset_mv | 2.042 |
| thresholds | tt_sample_24 | error_lsb | 0.1257 |
| thresholds | tt_sample_24 | op_stepping | 2 |
| thresholds | tt_sample_24 | note | error |
| thresholds | tt_sample_25 | note | gmin stepping |
| thresholds | tt_sample_25 | note | failed |
| thresholds | tt_sample_25 | note | gmin stepping |
| thresholds | tt_sample_25 | note | gmin stepping |
| thresholds | tt_sample_25 | threshold0_mv | -146.149 |
| thresholds | tt_sample_25 | threshold1_mv | -104.663 |
| thresholds | tt_sample_25 | threshold2_mv | -40.517 |
| thresholds | tt_sample_25 | threshold3_mv | 6.594 |
| thresholds | tt_sample_25 | threshold4_mv | 50.875 |
| thresholds | tt_sample_25 | threshold5_mv | 101.795 |
| thresholds | tt_sample_25 | threshold6_mv | 150.075 |
| thresholds | tt_sample_25 | lsb_mv | 49.749 |
| thresholds | tt_sample_25 | offset_mv | 2.573 |
| thresholds | tt_sample_25 | error_lsb | 0.1555 |
| thresholds | tt_sample_25 | op_stepping | 2 |
| thresholds | tt_sample_25 | note | error |
| thresholds | tt_sample_26 | note | gmin stepping |
| thresholds | tt_sample_26 | note | failed |
| thresholds | tt_sample_26 | note | gmin stepping |
| thresholds | tt_sample_26 | note | gmin stepping |
| thresholds | tt_sample_26 | threshold0_mv | -149.221 |
| thresholds | tt_sample_26 | threshold1_mv | -103.207 |
| thresholds | tt_sample_26 | threshold2_mv | -49.849 |
| thresholds | tt_sample_26 | threshold3_mv | -3.851 |
| thresholds | tt_sample_26 | threshold4_mv | 46.364 |
| thresholds | tt_sample_26 | threshold5_mv | 92.174 |
| thresholds | tt_sample_26 | threshold6_mv | 153.196 |
| thresholds | tt_sample_26 | lsb_mv | 49.794 |
| thresholds | tt_sample_26 | offset_mv | -2.056 |
| thresholds | tt_sample_26 | error_lsb | 0.1179 |
| thresholds | tt_sample_26 | op_stepping | 2 |
| thresholds | tt_sample_26 | note | error |
| thresholds | tt_sample_27 | note | gmin stepping |
| thresholds | tt_sample_27 | note | failed |
| thresholds | tt_sample_27 | note | gmin stepping |
| thresholds | tt_sample_27 | note | gmin stepping |
| thresholds | tt_sample_27 | threshold0_mv | -147.970 |
| thresholds | tt_sample_27 | threshold1_mv | -102.857 |
| thresholds | tt_sample_27 | threshold2_mv | -50.372 |
| thresholds | tt_sample_27 | threshold3_mv | -8.046 |
| thresholds | tt_sample_27 | threshold4_mv | 47.046 |
| thresholds | tt_sample_27 | threshold5_mv | 94.479 |
| thresholds | tt_sample_27 | threshold6_mv | 152.379 |
| thresholds | tt_sample_27 | lsb_mv | 49.755 |
| thresholds | tt_sample_27 | offset_mv | -2.192 |
| thresholds | tt_sample_27 | error_lsb | 0.1177 |
| thresholds | tt_sample_27 | op_stepping | 2 |
| thresholds | tt_sample_27 | note | error |
| thresholds | tt_sample_28 | note | gmin stepping |
| thresholds | tt_sample_28 | note | failed |
| thresholds | tt_sample_28 | note | gmin stepping |
| thresholds | tt_sample_28 | note | gmin stepping |
| thresholds | tt_sample_28 | threshold0_mv | -146.741 |
| thresholds | tt_sample_28 | threshold1_mv | -94.461 |
| thresholds | tt_sample_28 | threshold2_mv | -40.711 |
| thresholds | tt_sample_28 | threshold3_mv | 1.758 |
| thresholds | tt_sample_28 | threshold4_mv | 57.212 |
| thresholds | tt_sample_28 | threshold5_mv | 103.735 |
| thresholds | tt_sample_28 | threshold6_mv | 154.067 |
| thresholds | tt_sample_28 | lsb_mv | 49.884 |
| thresholds | tt_sample_28 | offset_mv | 4.980 |
| thresholds | tt_sample_28 | error_lsb | 0.0841 |
| thresholds | tt_sample_28 | op_stepping | 2 |
| thresholds | tt_sample_28 | note | error |
| thresholds | tt_sample_29 | note | gmin stepping |
| thresholds | tt_sample_29 | note | failed |
| thresholds | tt_sample_29 | note | gmin stepping |
| thresholds | tt_sample_29 | note | gmin stepping |
| thresholds | tt_sample_29 | threshold0_mv | -149.347 |
| thresholds | tt_sample_29 | threshold1_mv | -106.224 |
| thresholds | tt_sample_29 | threshold2_mv | -48.624 |
| thresholds | tt_sample_29 | threshold3_mv | 0.434 |
| thresholds | tt_sample_29 | threshold4_mv | 35.781 |
| thresholds | tt_sample_29 | threshold5_mv | 95.138 |
| thresholds | tt_sample_29 | threshold6_mv | 146.903 |
| thresholds | tt_sample_29 | lsb_mv | 49.139 |
| thresholds | tt_sample_29 | offset_mv | -3.705 |
| thresholds | tt_sample_29 | error_lsb | 0.1964 |
| thresholds | tt_sample_29 | op_stepping | 2 |
| thresholds | tt_sample_29 | note | error |
| thresholds | tt_sample_3 | note | gmin stepping |
| thresholds | tt_sample_3 | note | failed |
| thresholds | tt_sample_3 | note | gmin stepping |
| thresholds | tt_sample_3 | note | gmin stepping |
| thresholds | tt_sample_3 | threshold0_mv | -149.525 |
| thresholds | tt_sample_3 | threshold1_mv | -102.914 |
| thresholds | tt_sample_3 | threshold2_mv | -54.880 |
| thresholds | tt_sample_3 | threshold3_mv | -0.802 |
| thresholds | tt_sample_3 | threshold4_mv | 45.169 |
| thresholds | tt_sample_3 | threshold5_mv | 92.016 |
| thresholds | tt_sample_3 | threshold6_mv | 152.944 |
| thresholds | tt_sample_3 | lsb_mv | 49.904 |
| thresholds | tt_sample_3 | offset_mv | -2.570 |
| thresholds | tt_sample_3 | error_lsb | 0.1163 |
| thresholds | tt_sample_3 | op_stepping | 2 |
| thresholds | tt_sample_3 | note | error |
| thresholds | tt_sample_30 | note | gmin stepping |
| thresholds | tt_sample_30 | note | failed |
| thresholds | tt_sample_30 | note | gmin stepping |
| thresholds | tt_sample_30 | note | gmin stepping |
| thresholds | tt_sample_30 | threshold0_mv | -145.162 |
| thresholds | tt_sample_30 | threshold1_mv | -103.146 |
| thresholds | tt_sample_30 | threshold2_mv | -52.630 |
| thresholds | tt_sample_30 | threshold3_mv | -0.185 |
| thresholds | tt_sample_30 | threshold4_mv | 48.298 |
| thresholds | tt_sample_30 | threshold5_mv | 91.823 |
| thresholds | tt_sample_30 | threshold6_mv | 161.046 |
| thresholds | tt_sample_30 | lsb_mv | 50.339 |
| thresholds | tt_sample_30 | offset_mv | 0.006 |
| thresholds | tt_sample_30 | error_lsb | 0.1991 |
| thresholds | tt_sample_30 | op_stepping | 2 |
| thresholds | tt_sample_30 | note | error |
| thresholds | tt_sample_4 | note | gmin stepping |
| thresholds | tt_sample_4 | note | failed |
| thresholds | tt_sample_4 | note | gmin stepping |
| thresholds | tt_sample_4 | note | gmin stepping |
| thresholds | tt_sample_4 | threshold0_mv | -152.742 |
| thresholds | tt_sample_4 | threshold1_mv | -96.150 |
| thresholds | tt_sample_4 | threshold2_mv | -49.167 |
| thresholds | tt_sample_4 | threshold3_mv | 6.431 |
| thresholds | tt_sample_4 | threshold4_mv | 55.295 |
| thresholds | tt_sample_4 | threshold5_mv | 100.562 |
| thresholds | tt_sample_4 | threshold6_mv | 150.286 |
| thresholds | tt_sample_4 | lsb_mv | 50.249 |
| thresholds | tt_sample_4 | offset_mv | 2.073 |
| thresholds | tt_sample_4 | error_lsb | 0.0867 |
| thresholds | tt_sample_4 | op_stepping | 2 |
| thresholds | tt_sample_4 | note | error |
| thresholds | tt_sample_5 | note | gmin stepping |
| thresholds | tt_sample_5 | note | failed |
| thresholds | tt_sample_5 | note | gmin stepping |
| thresholds | tt_sample_5 | note | gmin stepping |
| thresholds | tt_sample_5 | threshold0_mv | -153.468 |
| thresholds | tt_sample_5 | threshold1_mv | -109.258 |
| thresholds | tt_sample_5 | threshold2_mv | -66.449 |
| thresholds | tt_sample_5 | threshold3_mv | -12.503 |
| thresholds | tt_sample_5 | threshold4_mv | 50.071 |
| thresholds | tt_sample_5 | threshold5_mv | 101.230 |
| thresholds | tt_sample_5 | threshold6_mv | 155.100 |
| thresholds | tt_sample_5 | lsb_mv | 52.257 |
| thresholds | tt_sample_5 | offset_mv | -5.039 |
| thresholds | tt_sample_5 | error_lsb | 0.1751 |
| thresholds | tt_sample_5 | op_stepping | 2 |
| thresholds | tt_sample_5 | note | error |
| thresholds | tt_sample_6 | note | gmin stepping |
| thresholds | tt_sample_6 | note | failed |
| thresholds | tt_sample_6 | note | gmin stepping |
| thresholds | tt_sample_6 | note | gmin stepping |
| thresholds | tt_sample_6 | threshold0_mv | -146.910 |
| thresholds | tt_sample_6 | threshold1_mv | -89.791 |
| thresholds | tt_sample_6 | threshold2_mv | -42.927 |
| thresholds | tt_sample_6 | threshold3_mv | 7.528 |
| thresholds | tt_sample_6 | threshold4_mv | 56.659 |
| thresholds | tt_sample_6 | threshold5_mv | 105.804 |
| thresholds | tt_sample_6 | threshold6_mv | 164.960 |
| thresholds | tt_sample_6 | lsb_mv | 50.942 |
| thresholds | tt_sample_6 | offset_mv | 7.903 |
| thresholds | tt_sample_6 | error_lsb | 0.0830 |
| thresholds | tt_sample_6 | op_stepping | 2 |
| thresholds | tt_sample_6 | note | error |
| thresholds | tt_sample_7 | note | gmin stepping |
| thresholds | tt_sample_7 | note | failed |
| thresholds | tt_sample_7 | note | gmin stepping |
| thresholds | tt_sample_7 | note | gmin stepping |
| thresholds | tt_sample_7 | threshold0_mv | -153.365 |
| thresholds | tt_sample_7 | threshold1_mv | -98.648 |
| thresholds | tt_sample_7 | threshold2_mv | -51.526 |
| thresholds | tt_sample_7 | threshold3_mv | 3.878 |
| thresholds | tt_sample_7 | threshold4_mv | 54.680 |
| thresholds | tt_sample_7 | threshold5_mv | 91.626 |
| thresholds | tt_sample_7 | threshold6_mv | 147.622 |
| thresholds | tt_sample_7 | lsb_mv | 49.633 |
| thresholds | tt_sample_7 | offset_mv | -0.819 |
| thresholds | tt_sample_7 | error_lsb | 0.1374 |
| thresholds | tt_sample_7 | op_stepping | 2 |
| thresholds | tt_sample_7 | note | error |
| thresholds | tt_sample_8 | note | gmin stepping |
| thresholds | tt_sample_8 | note | failed |
| thresholds | tt_sample_8 | note | gmin stepping |
| thresholds | tt_sample_8 | note | failed |
| thresholds | tt_sample_8 | note | source stepping |
| thresholds | tt_sample_8 | note | failed |
| thresholds | tt_sample_8 | note | timestep too small |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Timestep too small |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_8 | note | Error |
| thresholds | tt_sample_9 | note | gmin stepping |
| thresholds | tt_sample_9 | note | failed |
| thresholds | tt_sample_9 | note | gmin stepping |
| thresholds | tt_sample_9 | note | gmin stepping |
| thresholds | tt_sample_9 | threshold0_mv | -149.758 |
| thresholds | tt_sample_9 | threshold1_mv | -90.472 |
| thresholds | tt_sample_9 | threshold2_mv | -53.661 |
| thresholds | tt_sample_9 | threshold3_mv | 4.347 |
| thresholds | tt_sample_9 | threshold4_mv | 51.947 |
| thresholds | tt_sample_9 | threshold5_mv | 106.697 |
| thresholds | tt_sample_9 | threshold6_mv | 153.873 |
| thresholds | tt_sample_9 | lsb_mv | 50.387 |
| thresholds | tt_sample_9 | offset_mv | 3.282 |
| thresholds | tt_sample_9 | error_lsb | 0.1393 |
| thresholds | tt_sample_9 | op_stepping | 2 |
| thresholds | tt_sample_9 | note | error |

Threshold mismatch by device group, tt, 5 samples a group, rms in mV

| Group | Samples | Slice 0 | Slice 1 | Slice 2 | Slice 3 | Slice 4 | Slice 5 | Slice 6 |
|---|---|---|---|---|---|---|---|---|
| L2 followers | 5 | 1.39 | 2.03 | 0.93 | 1.11 | 2.00 | 0.89 | 2.19 |
| L2 sinks and diodes | 5 | 0.66 | 0.54 | 0.77 | 1.29 | 1.21 | 0.39 | 1.09 |
| signal pair | 4 | 1.40 | 1.30 | 2.57 | 0.93 | 2.68 | 0.89 | 1.13 |
| reference pair | 4 | 2.40 | 1.53 | 2.33 | 1.48 | 2.61 | 1.49 | 1.31 |
| tail sinks | 4 | 1.07 | 2.66 | 4.43 | 1.72 | 3.05 | 2.72 | 1.92 |
| summing loads | 4 | 0.47 | 0.68 | 0.54 | 0.77 | 0.46 | 0.78 | 0.64 |
| degeneration | 5 | 0.25 | 0.23 | 0.10 | 0.00 | 0.09 | 0.14 | 0.28 |
| transimpedance | 5 | 2.71 | 0.91 | 1.29 | 1.11 | 0.63 | 1.36 | 1.09 |
| latch | 5 | 1.61 | 0.55 | 0.20 | 0.64 | 1.21 | 0.70 | 0.77 |
| ladder | 2 | 0.06 | 0.02 | 0.04 | 0.00 | 0.04 | 0.02 | 0.06 |
| level-1 tree | 3 | 6.01 | 6.01 | 6.01 | 6.01 | 6.01 | 6.01 | 6.01 |
| bias | 5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| root sum square | | 7.59 | 7.30 | 8.44 | 6.87 | 8.18 | 7.10 | 7.14 |
