# mismatch run of 2026-12-23

Made by `make mismatch` on commit 9cc212c by benches/record.py. The slice instances are its extraction (make extract) and every other block is its schematic.

## 1 Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst comparator threshold error after common gain and offset are removed | at most 0.25 |  | LSB |  |  |  | not measured |
| gmin or source stepping in the operating point of a threshold sample | at most 0 |  | count |  |  |  | not measured |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 | 52.956 | mV | fast | 47.332 | 52.956 | met on the schematic |

## 2 Verdicts printed by signoff

```
thresholds tt mismatch: threshold0_mv=-157.88..-138.86(sigma 4.59), threshold1_mv=-109.23..-91.267(sigma 3.86), threshold2_mv=-57.916..-39.308(sigma 4.34), threshold3_mv=-6.99..9.689(sigma 4.18), threshold4_mv=42.182..57.832(sigma 4.05), threshold5_mv=88.3..112.18(sigma 4.88), threshold6_mv=140.24..158.77(sigma 4.5), lsb_mv=48.759..52.064(sigma 0.752), offset_mv=-5.746..5.501(sigma 2.73), error_lsb=0.0316..0.1914(sigma 0.0427), op_stepping=1..2(sigma 0.498)
thresholds slow mismatch: 1 of 30 runs failed: ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/mismatch/sim/spec/thresholds/slow_sample_17/run.log
thresholds fast mismatch: threshold0_mv=-168.19..-144.82(sigma 5.53), threshold1_mv=-117.05..-94.538(sigma 4.7), threshold2_mv=-62.574..-39.805(sigma 5.25), threshold3_mv=-9.235..12.157(sigma 5.02), threshold4_mv=43.28..62.95(sigma 4.87), threshold5_mv=91.455..120.17(sigma 5.82), threshold6_mv=146.73..169.59(sigma 5.5), lsb_mv=51.322..55.544(sigma 0.937), offset_mv=-6.644..6.859(sigma 3.24), error_lsb=0.0445..0.2358(sigma 0.0504), op_stepping=1..4(sigma 0.61)
thresholds tt: threshold0_mv=-150.18, threshold1_mv=-100.11, threshold2_mv=-50.047, threshold3_mv=-0, threshold4_mv=50.047, threshold5_mv=100.11, threshold6_mv=150.18, lsb_mv=50.056, offset_mv=0, error_lsb=0.0002, op_stepping=1
thresholds slow: threshold0_mv=-141.94, threshold1_mv=-94.787, threshold2_mv=-47.238, threshold3_mv=-0, threshold4_mv=47.238, threshold5_mv=94.787, threshold6_mv=141.94, lsb_mv=47.332, offset_mv=0, error_lsb=0.0026, op_stepping=4
thresholds fast: threshold0_mv=-158.83, threshold1_mv=-105.98, threshold2_mv=-52.92, threshold3_mv=-0, threshold4_mv=52.92, threshold5_mv=105.98, threshold6_mv=158.83, lsb_mv=52.956, offset_mv=0, error_lsb=0.0014, op_stepping=2
row threshold_error, not measured: 1 of 90 runs gave no value: at slow sample 17, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/mismatch/sim/spec/thresholds/slow_sample_17/run.log
row op_thresholds, not measured: 1 of 90 runs gave no value: at slow sample 17, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/mismatch/sim/spec/thresholds/slow_sample_17/run.log
row threshold_lsb, met on the schematic: 52.956 mV (at least 40, at most 60) at fast; 3 values from 47.332 to 52.956
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 1 more; runs in build/mismatch/sim/spec
```

## 3 Figures of every run

| Bench | Run | Figure | Value |
|---|---|---|---|
| thresholds | fast | note | gmin stepping |
| thresholds | fast | note | failed |
| thresholds | fast | note | gmin stepping |
| thresholds | fast | note | gmin stepping |
| thresholds | fast | threshold0_mv | -158.832 |
| thresholds | fast | threshold1_mv | -105.984 |
| thresholds | fast | threshold2_mv | -52.920 |
| thresholds | fast | threshold3_mv | -0.000 |
| thresholds | fast | threshold4_mv | 52.920 |
| thresholds | fast | threshold5_mv | 105.984 |
| thresholds | fast | threshold6_mv | 158.832 |
| thresholds | fast | lsb_mv | 52.956 |
| thresholds | fast | offset_mv | 0.000 |
| thresholds | fast | error_lsb | 0.0014 |
| thresholds | fast | op_stepping | 2 |
| thresholds | fast | note | error |
| thresholds | fast_sample_1 | note | gmin stepping |
| thresholds | fast_sample_1 | note | failed |
| thresholds | fast_sample_1 | note | gmin stepping |
| thresholds | fast_sample_1 | note | gmin stepping |
| thresholds | fast_sample_1 | threshold0_mv | -162.100 |
| thresholds | fast_sample_1 | threshold1_mv | -117.045 |
| thresholds | fast_sample_1 | threshold2_mv | -56.197 |
| thresholds | fast_sample_1 | threshold3_mv | 2.512 |
| thresholds | fast_sample_1 | threshold4_mv | 44.830 |
| thresholds | fast_sample_1 | threshold5_mv | 91.455 |
| thresholds | fast_sample_1 | threshold6_mv | 161.295 |
| thresholds | fast_sample_1 | lsb_mv | 53.150 |
| thresholds | fast_sample_1 | offset_mv | -5.036 |
| thresholds | fast_sample_1 | error_lsb | 0.1846 |
| thresholds | fast_sample_1 | op_stepping | 2 |
| thresholds | fast_sample_1 | note | error |
| thresholds | fast_sample_10 | note | gmin stepping |
| thresholds | fast_sample_10 | note | failed |
| thresholds | fast_sample_10 | note | gmin stepping |
| thresholds | fast_sample_10 | note | gmin stepping |
| thresholds | fast_sample_10 | threshold0_mv | -161.547 |
| thresholds | fast_sample_10 | threshold1_mv | -110.035 |
| thresholds | fast_sample_10 | threshold2_mv | -53.077 |
| thresholds | fast_sample_10 | threshold3_mv | 12.157 |
| thresholds | fast_sample_10 | threshold4_mv | 45.227 |
| thresholds | fast_sample_10 | threshold5_mv | 106.773 |
| thresholds | fast_sample_10 | threshold6_mv | 157.762 |
| thresholds | fast_sample_10 | lsb_mv | 53.209 |
| thresholds | fast_sample_10 | offset_mv | -0.391 |
| thresholds | fast_sample_10 | error_lsb | 0.2358 |
| thresholds | fast_sample_10 | op_stepping | 2 |
| thresholds | fast_sample_10 | note | error |
| thresholds | fast_sample_11 | note | gmin stepping |
| thresholds | fast_sample_11 | note | failed |
| thresholds | fast_sample_11 | note | gmin stepping |
| thresholds | fast_sample_11 | note | gmin stepping |
| thresholds | fast_sample_11 | threshold0_mv | -164.908 |
| thresholds | fast_sample_11 | threshold1_mv | -101.343 |
| thresholds | fast_sample_11 | threshold2_mv | -47.203 |
| thresholds | fast_sample_11 | threshold3_mv | -3.449 |
| thresholds | fast_sample_11 | threshold4_mv | 53.709 |
| thresholds | fast_sample_11 | threshold5_mv | 102.975 |
| thresholds | fast_sample_11 | threshold6_mv | 158.796 |
| thresholds | fast_sample_11 | lsb_mv | 52.881 |
| thresholds | fast_sample_11 | offset_mv | -0.203 |
| thresholds | fast_sample_11 | error_lsb | 0.1146 |
| thresholds | fast_sample_11 | op_stepping | 2 |
| thresholds | fast_sample_11 | note | error |
| thresholds | fast_sample_12 | note | gmin stepping |
| thresholds | fast_sample_12 | note | failed |
| thresholds | fast_sample_12 | note | gmin stepping |
| thresholds | fast_sample_12 | note | gmin stepping |
| thresholds | fast_sample_12 | threshold0_mv | -144.821 |
| thresholds | fast_sample_12 | threshold1_mv | -104.682 |
| thresholds | fast_sample_12 | threshold2_mv | -43.952 |
| thresholds | fast_sample_12 | threshold3_mv | 1.766 |
| thresholds | fast_sample_12 | threshold4_mv | 55.374 |
| thresholds | fast_sample_12 | threshold5_mv | 120.172 |
| thresholds | fast_sample_12 | threshold6_mv | 156.805 |
| thresholds | fast_sample_12 | lsb_mv | 51.925 |
| thresholds | fast_sample_12 | offset_mv | 5.809 |
| thresholds | fast_sample_12 | error_lsb | 0.2024 |
| thresholds | fast_sample_12 | op_stepping | 2 |
| thresholds | fast_sample_12 | note | error |
| thresholds | fast_sample_13 | note | gmin stepping |
| thresholds | fast_sample_13 | note | failed |
| thresholds | fast_sample_13 | note | gmin stepping |
| thresholds | fast_sample_13 | note | gmin stepping |
| thresholds | fast_sample_13 | threshold0_mv | -159.828 |
| thresholds | fast_sample_13 | threshold1_mv | -106.691 |
| thresholds | fast_sample_13 | threshold2_mv | -56.540 |
| thresholds | fast_sample_13 | threshold3_mv | 2.363 |
| thresholds | fast_sample_13 | threshold4_mv | 56.750 |
| thresholds | fast_sample_13 | threshold5_mv | 102.720 |
| thresholds | fast_sample_13 | threshold6_mv | 161.706 |
| thresholds | fast_sample_13 | lsb_mv | 53.454 |
| thresholds | fast_sample_13 | offset_mv | 0.069 |
| thresholds | fast_sample_13 | error_lsb | 0.0796 |
| thresholds | fast_sample_13 | op_stepping | 2 |
| thresholds | fast_sample_13 | note | error |
| thresholds | fast_sample_14 | note | gmin stepping |
| thresholds | fast_sample_14 | note | failed |
| thresholds | fast_sample_14 | note | gmin stepping |
| thresholds | fast_sample_14 | note | gmin stepping |
| thresholds | fast_sample_14 | threshold0_mv | -155.755 |
| thresholds | fast_sample_14 | threshold1_mv | -109.370 |
| thresholds | fast_sample_14 | threshold2_mv | -50.949 |
| thresholds | fast_sample_14 | threshold3_mv | 0.414 |
| thresholds | fast_sample_14 | threshold4_mv | 54.801 |
| thresholds | fast_sample_14 | threshold5_mv | 108.330 |
| thresholds | fast_sample_14 | threshold6_mv | 154.368 |
| thresholds | fast_sample_14 | lsb_mv | 52.554 |
| thresholds | fast_sample_14 | offset_mv | 0.263 |
| thresholds | fast_sample_14 | error_lsb | 0.0861 |
| thresholds | fast_sample_14 | op_stepping | 2 |
| thresholds | fast_sample_14 | note | error |
| thresholds | fast_sample_15 | note | gmin stepping |
| thresholds | fast_sample_15 | note | failed |
| thresholds | fast_sample_15 | note | gmin stepping |
| thresholds | fast_sample_15 | note | gmin stepping |
| thresholds | fast_sample_15 | threshold0_mv | -165.550 |
| thresholds | fast_sample_15 | threshold1_mv | -113.667 |
| thresholds | fast_sample_15 | threshold2_mv | -52.027 |
| thresholds | fast_sample_15 | threshold3_mv | -1.814 |
| thresholds | fast_sample_15 | threshold4_mv | 62.950 |
| thresholds | fast_sample_15 | threshold5_mv | 103.748 |
| thresholds | fast_sample_15 | threshold6_mv | 169.587 |
| thresholds | fast_sample_15 | lsb_mv | 55.544 |
| thresholds | fast_sample_15 | offset_mv | 0.461 |
| thresholds | fast_sample_15 | error_lsb | 0.1404 |
| thresholds | fast_sample_15 | op_stepping | 2 |
| thresholds | fast_sample_15 | note | error |
| thresholds | fast_sample_16 | note | gmin stepping |
| thresholds | fast_sample_16 | note | failed |
| thresholds | fast_sample_16 | note | gmin stepping |
| thresholds | fast_sample_16 | note | gmin stepping |
| thresholds | fast_sample_16 | threshold0_mv | -161.507 |
| thresholds | fast_sample_16 | threshold1_mv | -110.595 |
| thresholds | fast_sample_16 | threshold2_mv | -49.278 |
| thresholds | fast_sample_16 | threshold3_mv | 3.109 |
| thresholds | fast_sample_16 | threshold4_mv | 43.732 |
| thresholds | fast_sample_16 | threshold5_mv | 110.007 |
| thresholds | fast_sample_16 | threshold6_mv | 167.528 |
| thresholds | fast_sample_16 | lsb_mv | 54.333 |
| thresholds | fast_sample_16 | offset_mv | 0.428 |
| thresholds | fast_sample_16 | error_lsb | 0.2030 |
| thresholds | fast_sample_16 | op_stepping | 2 |
| thresholds | fast_sample_16 | note | error |
| thresholds | fast_sample_17 | note | gmin stepping |
| thresholds | fast_sample_17 | note | failed |
| thresholds | fast_sample_17 | note | gmin stepping |
| thresholds | fast_sample_17 | note | gmin stepping |
| thresholds | fast_sample_17 | threshold0_mv | -164.834 |
| thresholds | fast_sample_17 | threshold1_mv | -111.636 |
| thresholds | fast_sample_17 | threshold2_mv | -61.250 |
| thresholds | fast_sample_17 | threshold3_mv | -3.360 |
| thresholds | fast_sample_17 | threshold4_mv | 47.580 |
| thresholds | fast_sample_17 | threshold5_mv | 100.265 |
| thresholds | fast_sample_17 | threshold6_mv | 146.727 |
| thresholds | fast_sample_17 | lsb_mv | 52.404 |
| thresholds | fast_sample_17 | offset_mv | -6.644 |
| thresholds | fast_sample_17 | error_lsb | 0.0733 |
| thresholds | fast_sample_17 | op_stepping | 2 |
| thresholds | fast_sample_17 | note | error |
| thresholds | fast_sample_18 | note | gmin stepping |
| thresholds | fast_sample_18 | note | gmin stepping |
| thresholds | fast_sample_18 | threshold0_mv | -165.041 |
| thresholds | fast_sample_18 | threshold1_mv | -108.265 |
| thresholds | fast_sample_18 | threshold2_mv | -49.623 |
| thresholds | fast_sample_18 | threshold3_mv | -4.236 |
| thresholds | fast_sample_18 | threshold4_mv | 49.230 |
| thresholds | fast_sample_18 | threshold5_mv | 101.701 |
| thresholds | fast_sample_18 | threshold6_mv | 158.780 |
| thresholds | fast_sample_18 | lsb_mv | 53.223 |
| thresholds | fast_sample_18 | offset_mv | -2.493 |
| thresholds | fast_sample_18 | error_lsb | 0.1145 |
| thresholds | fast_sample_18 | op_stepping | 1 |
| thresholds | fast_sample_18 | note | error |
| thresholds | fast_sample_19 | note | gmin stepping |
| thresholds | fast_sample_19 | note | failed |
| thresholds | fast_sample_19 | note | gmin stepping |
| thresholds | fast_sample_19 | note | gmin stepping |
| thresholds | fast_sample_19 | threshold0_mv | -166.201 |
| thresholds | fast_sample_19 | threshold1_mv | -107.655 |
| thresholds | fast_sample_19 | threshold2_mv | -54.981 |
| thresholds | fast_sample_19 | threshold3_mv | -2.571 |
| thresholds | fast_sample_19 | threshold4_mv | 48.794 |
| thresholds | fast_sample_19 | threshold5_mv | 103.570 |
| thresholds | fast_sample_19 | threshold6_mv | 161.171 |
| thresholds | fast_sample_19 | lsb_mv | 53.869 |
| thresholds | fast_sample_19 | offset_mv | -2.553 |
| thresholds | fast_sample_19 | error_lsb | 0.0489 |
| thresholds | fast_sample_19 | op_stepping | 2 |
| thresholds | fast_sample_19 | note | error |
| thresholds | fast_sample_2 | note | gmin stepping |
| thresholds | fast_sample_2 | note | failed |
| thresholds | fast_sample_2 | note | gmin stepping |
| thresholds | fast_sample_2 | note | gmin stepping |
| thresholds | fast_sample_2 | threshold0_mv | -154.821 |
| thresholds | fast_sample_2 | threshold1_mv | -110.466 |
| thresholds | fast_sample_2 | threshold2_mv | -57.421 |
| thresholds | fast_sample_2 | threshold3_mv | -6.736 |
| thresholds | fast_sample_2 | threshold4_mv | 55.306 |
| thresholds | fast_sample_2 | threshold5_mv | 104.957 |
| thresholds | fast_sample_2 | threshold6_mv | 164.355 |
| thresholds | fast_sample_2 | lsb_mv | 53.611 |
| thresholds | fast_sample_2 | offset_mv | -0.689 |
| thresholds | fast_sample_2 | error_lsb | 0.1250 |
| thresholds | fast_sample_2 | op_stepping | 2 |
| thresholds | fast_sample_2 | note | error |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | note | failed |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | note | gmin stepping |
| thresholds | fast_sample_20 | threshold0_mv | -158.028 |
| thresholds | fast_sample_20 | threshold1_mv | -108.401 |
| thresholds | fast_sample_20 | threshold2_mv | -49.196 |
| thresholds | fast_sample_20 | threshold3_mv | 4.853 |
| thresholds | fast_sample_20 | threshold4_mv | 53.526 |
| thresholds | fast_sample_20 | threshold5_mv | 101.411 |
| thresholds | fast_sample_20 | threshold6_mv | 154.902 |
| thresholds | fast_sample_20 | lsb_mv | 52.184 |
| thresholds | fast_sample_20 | offset_mv | -0.133 |
| thresholds | fast_sample_20 | error_lsb | 0.0956 |
| thresholds | fast_sample_20 | op_stepping | 2 |
| thresholds | fast_sample_20 | note | error |
| thresholds | fast_sample_21 | note | gmin stepping |
| thresholds | fast_sample_21 | note | gmin stepping |
| thresholds | fast_sample_21 | threshold0_mv | -160.039 |
| thresholds | fast_sample_21 | threshold1_mv | -101.816 |
| thresholds | fast_sample_21 | threshold2_mv | -57.326 |
| thresholds | fast_sample_21 | threshold3_mv | 5.103 |
| thresholds | fast_sample_21 | threshold4_mv | 53.144 |
| thresholds | fast_sample_21 | threshold5_mv | 107.712 |
| thresholds | fast_sample_21 | threshold6_mv | 158.703 |
| thresholds | fast_sample_21 | lsb_mv | 53.062 |
| thresholds | fast_sample_21 | offset_mv | 0.783 |
| thresholds | fast_sample_21 | error_lsb | 0.0951 |
| thresholds | fast_sample_21 | op_stepping | 1 |
| thresholds | fast_sample_21 | note | error |
| thresholds | fast_sample_22 | note | gmin stepping |
| thresholds | fast_sample_22 | note | failed |
| thresholds | fast_sample_22 | note | gmin stepping |
| thresholds | fast_sample_22 | note | gmin stepping |
| thresholds | fast_sample_22 | threshold0_mv | -161.458 |
| thresholds | fast_sample_22 | threshold1_mv | -106.590 |
| thresholds | fast_sample_22 | threshold2_mv | -62.574 |
| thresholds | fast_sample_22 | threshold3_mv | -7.293 |
| thresholds | fast_sample_22 | threshold4_mv | 45.872 |
| thresholds | fast_sample_22 | threshold5_mv | 101.095 |
| thresholds | fast_sample_22 | threshold6_mv | 158.462 |
| thresholds | fast_sample_22 | lsb_mv | 52.985 |
| thresholds | fast_sample_22 | offset_mv | -4.641 |
| thresholds | fast_sample_22 | error_lsb | 0.0934 |
| thresholds | fast_sample_22 | op_stepping | 2 |
| thresholds | fast_sample_22 | note | error |
| thresholds | fast_sample_23 | note | gmin stepping |
| thresholds | fast_sample_23 | note | failed |
| thresholds | fast_sample_23 | note | gmin stepping |
| thresholds | fast_sample_23 | note | gmin stepping |
| thresholds | fast_sample_23 | threshold0_mv | -162.815 |
| thresholds | fast_sample_23 | threshold1_mv | -102.618 |
| thresholds | fast_sample_23 | threshold2_mv | -52.567 |
| thresholds | fast_sample_23 | threshold3_mv | 3.030 |
| thresholds | fast_sample_23 | threshold4_mv | 57.972 |
| thresholds | fast_sample_23 | threshold5_mv | 103.072 |
| thresholds | fast_sample_23 | threshold6_mv | 156.467 |
| thresholds | fast_sample_23 | lsb_mv | 52.849 |
| thresholds | fast_sample_23 | offset_mv | 0.363 |
| thresholds | fast_sample_23 | error_lsb | 0.0901 |
| thresholds | fast_sample_23 | op_stepping | 2 |
| thresholds | fast_sample_23 | note | error |
| thresholds | fast_sample_24 | note | gmin stepping |
| thresholds | fast_sample_24 | note | failed |
| thresholds | fast_sample_24 | note | gmin stepping |
| thresholds | fast_sample_24 | note | gmin stepping |
| thresholds | fast_sample_24 | threshold0_mv | -154.464 |
| thresholds | fast_sample_24 | threshold1_mv | -107.636 |
| thresholds | fast_sample_24 | threshold2_mv | -58.868 |
| thresholds | fast_sample_24 | threshold3_mv | -2.492 |
| thresholds | fast_sample_24 | threshold4_mv | 47.919 |
| thresholds | fast_sample_24 | threshold5_mv | 108.568 |
| thresholds | fast_sample_24 | threshold6_mv | 158.097 |
| thresholds | fast_sample_24 | lsb_mv | 52.746 |
| thresholds | fast_sample_24 | offset_mv | -1.268 |
| thresholds | fast_sample_24 | error_lsb | 0.0956 |
| thresholds | fast_sample_24 | op_stepping | 2 |
| thresholds | fast_sample_24 | note | error |
| thresholds | fast_sample_25 | note | gmin stepping |
| thresholds | fast_sample_25 | note | gmin stepping |
| thresholds | fast_sample_25 | threshold0_mv | -164.845 |
| thresholds | fast_sample_25 | threshold1_mv | -109.293 |
| thresholds | fast_sample_25 | threshold2_mv | -58.965 |
| thresholds | fast_sample_25 | threshold3_mv | -5.544 |
| thresholds | fast_sample_25 | threshold4_mv | 51.400 |
| thresholds | fast_sample_25 | threshold5_mv | 102.777 |
| thresholds | fast_sample_25 | threshold6_mv | 153.103 |
| thresholds | fast_sample_25 | lsb_mv | 53.155 |
| thresholds | fast_sample_25 | offset_mv | -4.481 |
| thresholds | fast_sample_25 | error_lsb | 0.0513 |
| thresholds | fast_sample_25 | op_stepping | 1 |
| thresholds | fast_sample_25 | note | error |
| thresholds | fast_sample_26 | note | gmin stepping |
| thresholds | fast_sample_26 | note | failed |
| thresholds | fast_sample_26 | note | gmin stepping |
| thresholds | fast_sample_26 | note | gmin stepping |
| thresholds | fast_sample_26 | threshold0_mv | -155.082 |
| thresholds | fast_sample_26 | threshold1_mv | -114.593 |
| thresholds | fast_sample_26 | threshold2_mv | -59.704 |
| thresholds | fast_sample_26 | threshold3_mv | -2.950 |
| thresholds | fast_sample_26 | threshold4_mv | 54.412 |
| thresholds | fast_sample_26 | threshold5_mv | 111.054 |
| thresholds | fast_sample_26 | threshold6_mv | 163.606 |
| thresholds | fast_sample_26 | lsb_mv | 54.338 |
| thresholds | fast_sample_26 | offset_mv | -0.465 |
| thresholds | fast_sample_26 | error_lsb | 0.1546 |
| thresholds | fast_sample_26 | op_stepping | 2 |
| thresholds | fast_sample_26 | note | error |
| thresholds | fast_sample_27 | note | gmin stepping |
| thresholds | fast_sample_27 | note | failed |
| thresholds | fast_sample_27 | note | gmin stepping |
| thresholds | fast_sample_27 | note | gmin stepping |
| thresholds | fast_sample_27 | threshold0_mv | -154.681 |
| thresholds | fast_sample_27 | threshold1_mv | -102.182 |
| thresholds | fast_sample_27 | threshold2_mv | -48.391 |
| thresholds | fast_sample_27 | threshold3_mv | 5.584 |
| thresholds | fast_sample_27 | threshold4_mv | 55.781 |
| thresholds | fast_sample_27 | threshold5_mv | 113.734 |
| thresholds | fast_sample_27 | threshold6_mv | 165.209 |
| thresholds | fast_sample_27 | lsb_mv | 53.417 |
| thresholds | fast_sample_27 | offset_mv | 5.008 |
| thresholds | fast_sample_27 | error_lsb | 0.0495 |
| thresholds | fast_sample_27 | op_stepping | 2 |
| thresholds | fast_sample_27 | note | error |
| thresholds | fast_sample_28 | note | gmin stepping |
| thresholds | fast_sample_28 | note | failed |
| thresholds | fast_sample_28 | note | gmin stepping |
| thresholds | fast_sample_28 | note | gmin stepping |
| thresholds | fast_sample_28 | threshold0_mv | -155.272 |
| thresholds | fast_sample_28 | threshold1_mv | -104.428 |
| thresholds | fast_sample_28 | threshold2_mv | -51.980 |
| thresholds | fast_sample_28 | threshold3_mv | 2.675 |
| thresholds | fast_sample_28 | threshold4_mv | 48.467 |
| thresholds | fast_sample_28 | threshold5_mv | 112.470 |
| thresholds | fast_sample_28 | threshold6_mv | 166.903 |
| thresholds | fast_sample_28 | lsb_mv | 53.599 |
| thresholds | fast_sample_28 | offset_mv | 2.691 |
| thresholds | fast_sample_28 | error_lsb | 0.1459 |
| thresholds | fast_sample_28 | op_stepping | 2 |
| thresholds | fast_sample_28 | note | error |
| thresholds | fast_sample_29 | note | gmin stepping |
| thresholds | fast_sample_29 | note | gmin stepping |
| thresholds | fast_sample_29 | threshold0_mv | -159.462 |
| thresholds | fast_sample_29 | threshold1_mv | -102.904 |
| thresholds | fast_sample_29 | threshold2_mv | -60.216 |
| thresholds | fast_sample_29 | threshold3_mv | 3.517 |
| thresholds | fast_sample_29 | threshold4_mv | 43.280 |
| thresholds | fast_sample_29 | threshold5_mv | 99.625 |
| thresholds | fast_sample_29 | threshold6_mv | 161.430 |
| thresholds | fast_sample_29 | lsb_mv | 52.544 |
| thresholds | fast_sample_29 | offset_mv | -2.104 |
| thresholds | fast_sample_29 | error_lsb | 0.1363 |
| thresholds | fast_sample_29 | op_stepping | 1 |
| thresholds | fast_sample_29 | note | error |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | note | failed |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | note | failed |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | note | gmin stepping |
| thresholds | fast_sample_3 | threshold0_mv | -151.991 |
| thresholds | fast_sample_3 | threshold1_mv | -108.003 |
| thresholds | fast_sample_3 | threshold2_mv | -52.328 |
| thresholds | fast_sample_3 | threshold3_mv | 4.614 |
| thresholds | fast_sample_3 | threshold4_mv | 57.203 |
| thresholds | fast_sample_3 | threshold5_mv | 103.453 |
| thresholds | fast_sample_3 | threshold6_mv | 162.764 |
| thresholds | fast_sample_3 | lsb_mv | 52.740 |
| thresholds | fast_sample_3 | offset_mv | 2.245 |
| thresholds | fast_sample_3 | error_lsb | 0.0904 |
| thresholds | fast_sample_3 | op_stepping | 4 |
| thresholds | fast_sample_3 | note | error |
| thresholds | fast_sample_30 | note | gmin stepping |
| thresholds | fast_sample_30 | note | failed |
| thresholds | fast_sample_30 | note | gmin stepping |
| thresholds | fast_sample_30 | note | gmin stepping |
| thresholds | fast_sample_30 | threshold0_mv | -161.049 |
| thresholds | fast_sample_30 | threshold1_mv | -109.853 |
| thresholds | fast_sample_30 | threshold2_mv | -59.026 |
| thresholds | fast_sample_30 | threshold3_mv | -6.948 |
| thresholds | fast_sample_30 | threshold4_mv | 48.061 |
| thresholds | fast_sample_30 | threshold5_mv | 97.191 |
| thresholds | fast_sample_30 | threshold6_mv | 149.043 |
| thresholds | fast_sample_30 | lsb_mv | 51.837 |
| thresholds | fast_sample_30 | offset_mv | -6.083 |
| thresholds | fast_sample_30 | error_lsb | 0.0445 |
| thresholds | fast_sample_30 | op_stepping | 2 |
| thresholds | fast_sample_30 | note | error |
| thresholds | fast_sample_4 | note | gmin stepping |
| thresholds | fast_sample_4 | note | gmin stepping |
| thresholds | fast_sample_4 | threshold0_mv | -146.159 |
| thresholds | fast_sample_4 | threshold1_mv | -99.835 |
| thresholds | fast_sample_4 | threshold2_mv | -50.464 |
| thresholds | fast_sample_4 | threshold3_mv | -6.237 |
| thresholds | fast_sample_4 | threshold4_mv | 56.939 |
| thresholds | fast_sample_4 | threshold5_mv | 110.322 |
| thresholds | fast_sample_4 | threshold6_mv | 156.937 |
| thresholds | fast_sample_4 | lsb_mv | 51.322 |
| thresholds | fast_sample_4 | offset_mv | 3.072 |
| thresholds | fast_sample_4 | error_lsb | 0.1814 |
| thresholds | fast_sample_4 | op_stepping | 1 |
| thresholds | fast_sample_4 | note | error |
| thresholds | fast_sample_5 | note | gmin stepping |
| thresholds | fast_sample_5 | note | gmin stepping |
| thresholds | fast_sample_5 | threshold0_mv | -159.299 |
| thresholds | fast_sample_5 | threshold1_mv | -110.970 |
| thresholds | fast_sample_5 | threshold2_mv | -51.210 |
| thresholds | fast_sample_5 | threshold3_mv | 3.666 |
| thresholds | fast_sample_5 | threshold4_mv | 53.970 |
| thresholds | fast_sample_5 | threshold5_mv | 102.619 |
| thresholds | fast_sample_5 | threshold6_mv | 165.490 |
| thresholds | fast_sample_5 | lsb_mv | 53.812 |
| thresholds | fast_sample_5 | offset_mv | 0.609 |
| thresholds | fast_sample_5 | error_lsb | 0.1043 |
| thresholds | fast_sample_5 | op_stepping | 1 |
| thresholds | fast_sample_5 | note | error |
| thresholds | fast_sample_6 | note | gmin stepping |
| thresholds | fast_sample_6 | note | gmin stepping |
| thresholds | fast_sample_6 | threshold0_mv | -158.406 |
| thresholds | fast_sample_6 | threshold1_mv | -108.279 |
| thresholds | fast_sample_6 | threshold2_mv | -51.745 |
| thresholds | fast_sample_6 | threshold3_mv | 2.999 |
| thresholds | fast_sample_6 | threshold4_mv | 53.976 |
| thresholds | fast_sample_6 | threshold5_mv | 107.158 |
| thresholds | fast_sample_6 | threshold6_mv | 156.064 |
| thresholds | fast_sample_6 | lsb_mv | 52.857 |
| thresholds | fast_sample_6 | offset_mv | 0.253 |
| thresholds | fast_sample_6 | error_lsb | 0.0533 |
| thresholds | fast_sample_6 | op_stepping | 1 |
| thresholds | fast_sample_6 | note | error |
| thresholds | fast_sample_7 | note | gmin stepping |
| thresholds | fast_sample_7 | note | gmin stepping |
| thresholds | fast_sample_7 | threshold0_mv | -157.179 |
| thresholds | fast_sample_7 | threshold1_mv | -94.538 |
| thresholds | fast_sample_7 | threshold2_mv | -39.805 |
| thresholds | fast_sample_7 | threshold3_mv | 6.215 |
| thresholds | fast_sample_7 | threshold4_mv | 56.638 |
| thresholds | fast_sample_7 | threshold5_mv | 111.130 |
| thresholds | fast_sample_7 | threshold6_mv | 165.556 |
| thresholds | fast_sample_7 | lsb_mv | 52.714 |
| thresholds | fast_sample_7 | offset_mv | 6.859 |
| thresholds | fast_sample_7 | error_lsb | 0.1147 |
| thresholds | fast_sample_7 | op_stepping | 1 |
| thresholds | fast_sample_7 | note | error |
| thresholds | fast_sample_8 | note | gmin stepping |
| thresholds | fast_sample_8 | note | failed |
| thresholds | fast_sample_8 | note | gmin stepping |
| thresholds | fast_sample_8 | note | gmin stepping |
| thresholds | fast_sample_8 | threshold0_mv | -157.834 |
| thresholds | fast_sample_8 | threshold1_mv | -109.580 |
| thresholds | fast_sample_8 | threshold2_mv | -54.496 |
| thresholds | fast_sample_8 | threshold3_mv | -9.235 |
| thresholds | fast_sample_8 | threshold4_mv | 50.938 |
| thresholds | fast_sample_8 | threshold5_mv | 95.819 |
| thresholds | fast_sample_8 | threshold6_mv | 159.431 |
| thresholds | fast_sample_8 | lsb_mv | 52.429 |
| thresholds | fast_sample_8 | offset_mv | -3.565 |
| thresholds | fast_sample_8 | error_lsb | 0.1089 |
| thresholds | fast_sample_8 | op_stepping | 2 |
| thresholds | fast_sample_8 | note | error |
| thresholds | fast_sample_9 | note | gmin stepping |
| thresholds | fast_sample_9 | note | failed |
| thresholds | fast_sample_9 | note | gmin stepping |
| thresholds | fast_sample_9 | note | gmin stepping |
| thresholds | fast_sample_9 | threshold0_mv | -168.194 |
| thresholds | fast_sample_9 | threshold1_mv | -107.877 |
| thresholds | fast_sample_9 | threshold2_mv | -56.384 |
| thresholds | fast_sample_9 | threshold3_mv | -0.055 |
| thresholds | fast_sample_9 | threshold4_mv | 55.137 |
| thresholds | fast_sample_9 | threshold5_mv | 107.063 |
| thresholds | fast_sample_9 | threshold6_mv | 168.877 |
| thresholds | fast_sample_9 | lsb_mv | 55.450 |
| thresholds | fast_sample_9 | offset_mv | -0.205 |
| thresholds | fast_sample_9 | error_lsb | 0.0655 |
| thresholds | fast_sample_9 | op_stepping | 2 |
| thresholds | fast_sample_9 | note | error |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | failed |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | threshold0_mv | -141.944 |
| thresholds | slow | threshold1_mv | -94.787 |
| thresholds | slow | threshold2_mv | -47.238 |
| thresholds | slow | threshold3_mv | -0.000 |
| thresholds | slow | threshold4_mv | 47.238 |
| thresholds | slow | threshold5_mv | 94.787 |
| thresholds | slow | threshold6_mv | 141.944 |
| thresholds | slow | lsb_mv | 47.332 |
| thresholds | slow | offset_mv | 0.000 |
| thresholds | slow | error_lsb | 0.0026 |
| thresholds | slow | op_stepping | 4 |
| thresholds | slow | note | error |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | note | gmin stepping |
| thresholds | slow_sample_1 | threshold0_mv | -144.155 |
| thresholds | slow_sample_1 | threshold1_mv | -101.607 |
| thresholds | slow_sample_1 | threshold2_mv | -49.415 |
| thresholds | slow_sample_1 | threshold3_mv | 0.338 |
| thresholds | slow_sample_1 | threshold4_mv | 40.863 |
| thresholds | slow_sample_1 | threshold5_mv | 85.883 |
| thresholds | slow_sample_1 | threshold6_mv | 143.983 |
| thresholds | slow_sample_1 | lsb_mv | 47.488 |
| thresholds | slow_sample_1 | offset_mv | -3.444 |
| thresholds | slow_sample_1 | error_lsb | 0.1190 |
| thresholds | slow_sample_1 | op_stepping | 3 |
| thresholds | slow_sample_1 | note | error |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | note | gmin stepping |
| thresholds | slow_sample_10 | threshold0_mv | -143.030 |
| thresholds | slow_sample_10 | threshold1_mv | -96.773 |
| thresholds | slow_sample_10 | threshold2_mv | -46.480 |
| thresholds | slow_sample_10 | threshold3_mv | 7.325 |
| thresholds | slow_sample_10 | threshold4_mv | 43.662 |
| thresholds | slow_sample_10 | threshold5_mv | 95.544 |
| thresholds | slow_sample_10 | threshold6_mv | 142.451 |
| thresholds | slow_sample_10 | lsb_mv | 47.544 |
| thresholds | slow_sample_10 | offset_mv | 0.386 |
| thresholds | slow_sample_10 | error_lsb | 0.1460 |
| thresholds | slow_sample_10 | op_stepping | 3 |
| thresholds | slow_sample_10 | note | error |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | note | gmin stepping |
| thresholds | slow_sample_11 | threshold0_mv | -145.984 |
| thresholds | slow_sample_11 | threshold1_mv | -91.280 |
| thresholds | slow_sample_11 | threshold2_mv | -44.132 |
| thresholds | slow_sample_11 | threshold3_mv | -2.560 |
| thresholds | slow_sample_11 | threshold4_mv | 47.346 |
| thresholds | slow_sample_11 | threshold5_mv | 92.612 |
| thresholds | slow_sample_11 | threshold6_mv | 141.661 |
| thresholds | slow_sample_11 | lsb_mv | 47.221 |
| thresholds | slow_sample_11 | offset_mv | -0.334 |
| thresholds | slow_sample_11 | error_lsb | 0.0844 |
| thresholds | slow_sample_11 | op_stepping | 4 |
| thresholds | slow_sample_11 | note | error |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | note | gmin stepping |
| thresholds | slow_sample_12 | threshold0_mv | -132.918 |
| thresholds | slow_sample_12 | threshold1_mv | -93.874 |
| thresholds | slow_sample_12 | threshold2_mv | -42.674 |
| thresholds | slow_sample_12 | threshold3_mv | 2.083 |
| thresholds | slow_sample_12 | threshold4_mv | 48.431 |
| thresholds | slow_sample_12 | threshold5_mv | 103.800 |
| thresholds | slow_sample_12 | threshold6_mv | 140.655 |
| thresholds | slow_sample_12 | lsb_mv | 46.685 |
| thresholds | slow_sample_12 | offset_mv | 3.643 |
| thresholds | slow_sample_12 | error_lsb | 0.1454 |
| thresholds | slow_sample_12 | op_stepping | 3 |
| thresholds | slow_sample_12 | note | error |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | note | gmin stepping |
| thresholds | slow_sample_13 | threshold0_mv | -142.411 |
| thresholds | slow_sample_13 | threshold1_mv | -95.288 |
| thresholds | slow_sample_13 | threshold2_mv | -49.529 |
| thresholds | slow_sample_13 | threshold3_mv | 1.768 |
| thresholds | slow_sample_13 | threshold4_mv | 49.792 |
| thresholds | slow_sample_13 | threshold5_mv | 92.312 |
| thresholds | slow_sample_13 | threshold6_mv | 144.438 |
| thresholds | slow_sample_13 | lsb_mv | 47.681 |
| thresholds | slow_sample_13 | offset_mv | 0.155 |
| thresholds | slow_sample_13 | error_lsb | 0.0672 |
| thresholds | slow_sample_13 | op_stepping | 3 |
| thresholds | slow_sample_13 | note | error |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | note | gmin stepping |
| thresholds | slow_sample_14 | threshold0_mv | -139.947 |
| thresholds | slow_sample_14 | threshold1_mv | -97.139 |
| thresholds | slow_sample_14 | threshold2_mv | -45.747 |
| thresholds | slow_sample_14 | threshold3_mv | 1.168 |
| thresholds | slow_sample_14 | threshold4_mv | 48.062 |
| thresholds | slow_sample_14 | threshold5_mv | 96.463 |
| thresholds | slow_sample_14 | threshold6_mv | 139.901 |
| thresholds | slow_sample_14 | lsb_mv | 47.163 |
| thresholds | slow_sample_14 | offset_mv | 0.394 |
| thresholds | slow_sample_14 | error_lsb | 0.0680 |
| thresholds | slow_sample_14 | op_stepping | 3 |
| thresholds | slow_sample_14 | note | error |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | note | gmin stepping |
| thresholds | slow_sample_15 | threshold0_mv | -145.538 |
| thresholds | slow_sample_15 | threshold1_mv | -99.675 |
| thresholds | slow_sample_15 | threshold2_mv | -46.482 |
| thresholds | slow_sample_15 | threshold3_mv | -1.111 |
| thresholds | slow_sample_15 | threshold4_mv | 53.640 |
| thresholds | slow_sample_15 | threshold5_mv | 93.192 |
| thresholds | slow_sample_15 | threshold6_mv | 149.484 |
| thresholds | slow_sample_15 | lsb_mv | 48.961 |
| thresholds | slow_sample_15 | offset_mv | 0.501 |
| thresholds | slow_sample_15 | error_lsb | 0.1069 |
| thresholds | slow_sample_15 | op_stepping | 3 |
| thresholds | slow_sample_15 | note | error |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | note | gmin stepping |
| thresholds | slow_sample_16 | threshold0_mv | -143.455 |
| thresholds | slow_sample_16 | threshold1_mv | -97.627 |
| thresholds | slow_sample_16 | threshold2_mv | -45.352 |
| thresholds | slow_sample_16 | threshold3_mv | 2.289 |
| thresholds | slow_sample_16 | threshold4_mv | 41.387 |
| thresholds | slow_sample_16 | threshold5_mv | 97.476 |
| thresholds | slow_sample_16 | threshold6_mv | 148.090 |
| thresholds | slow_sample_16 | lsb_mv | 48.271 |
| thresholds | slow_sample_16 | offset_mv | 0.401 |
| thresholds | slow_sample_16 | error_lsb | 0.1509 |
| thresholds | slow_sample_16 | op_stepping | 3 |
| thresholds | slow_sample_16 | note | error |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_17 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | note | gmin stepping |
| thresholds | slow_sample_18 | threshold0_mv | -145.395 |
| thresholds | slow_sample_18 | threshold1_mv | -96.190 |
| thresholds | slow_sample_18 | threshold2_mv | -45.930 |
| thresholds | slow_sample_18 | threshold3_mv | -3.045 |
| thresholds | slow_sample_18 | threshold4_mv | 45.367 |
| thresholds | slow_sample_18 | threshold5_mv | 91.881 |
| thresholds | slow_sample_18 | threshold6_mv | 142.034 |
| thresholds | slow_sample_18 | lsb_mv | 47.490 |
| thresholds | slow_sample_18 | offset_mv | -1.611 |
| thresholds | slow_sample_18 | error_lsb | 0.0668 |
| thresholds | slow_sample_18 | op_stepping | 3 |
| thresholds | slow_sample_18 | note | error |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | note | gmin stepping |
| thresholds | slow_sample_19 | threshold0_mv | -145.985 |
| thresholds | slow_sample_19 | threshold1_mv | -96.199 |
| thresholds | slow_sample_19 | threshold2_mv | -48.223 |
| thresholds | slow_sample_19 | threshold3_mv | -1.469 |
| thresholds | slow_sample_19 | threshold4_mv | 44.414 |
| thresholds | slow_sample_19 | threshold5_mv | 93.020 |
| thresholds | slow_sample_19 | threshold6_mv | 144.031 |
| thresholds | slow_sample_19 | lsb_mv | 47.897 |
| thresholds | slow_sample_19 | offset_mv | -1.487 |
| thresholds | slow_sample_19 | error_lsb | 0.0417 |
| thresholds | slow_sample_19 | op_stepping | 3 |
| thresholds | slow_sample_19 | note | error |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | note | gmin stepping |
| thresholds | slow_sample_2 | threshold0_mv | -138.104 |
| thresholds | slow_sample_2 | threshold1_mv | -98.348 |
| thresholds | slow_sample_2 | threshold2_mv | -48.989 |
| thresholds | slow_sample_2 | threshold3_mv | -4.832 |
| thresholds | slow_sample_2 | threshold4_mv | 48.387 |
| thresholds | slow_sample_2 | threshold5_mv | 94.697 |
| thresholds | slow_sample_2 | threshold6_mv | 146.216 |
| thresholds | slow_sample_2 | lsb_mv | 47.729 |
| thresholds | slow_sample_2 | offset_mv | -0.139 |
| thresholds | slow_sample_2 | error_lsb | 0.1094 |
| thresholds | slow_sample_2 | op_stepping | 3 |
| thresholds | slow_sample_2 | note | error |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | note | gmin stepping |
| thresholds | slow_sample_20 | threshold0_mv | -142.105 |
| thresholds | slow_sample_20 | threshold1_mv | -96.104 |
| thresholds | slow_sample_20 | threshold2_mv | -45.750 |
| thresholds | slow_sample_20 | threshold3_mv | 3.719 |
| thresholds | slow_sample_20 | threshold4_mv | 47.396 |
| thresholds | slow_sample_20 | threshold5_mv | 91.848 |
| thresholds | slow_sample_20 | threshold6_mv | 140.082 |
| thresholds | slow_sample_20 | lsb_mv | 46.986 |
| thresholds | slow_sample_20 | offset_mv | -0.130 |
| thresholds | slow_sample_20 | error_lsb | 0.0819 |
| thresholds | slow_sample_20 | op_stepping | 3 |
| thresholds | slow_sample_20 | note | error |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | note | gmin stepping |
| thresholds | slow_sample_21 | threshold0_mv | -142.863 |
| thresholds | slow_sample_21 | threshold1_mv | -91.161 |
| thresholds | slow_sample_21 | threshold2_mv | -49.712 |
| thresholds | slow_sample_21 | threshold3_mv | 4.277 |
| thresholds | slow_sample_21 | threshold4_mv | 47.865 |
| thresholds | slow_sample_21 | threshold5_mv | 96.347 |
| thresholds | slow_sample_21 | threshold6_mv | 141.991 |
| thresholds | slow_sample_21 | lsb_mv | 47.398 |
| thresholds | slow_sample_21 | offset_mv | 0.964 |
| thresholds | slow_sample_21 | error_lsb | 0.0699 |
| thresholds | slow_sample_21 | op_stepping | 3 |
| thresholds | slow_sample_21 | note | error |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | failed |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | note | gmin stepping |
| thresholds | slow_sample_22 | threshold0_mv | -143.819 |
| thresholds | slow_sample_22 | threshold1_mv | -95.304 |
| thresholds | slow_sample_22 | threshold2_mv | -54.024 |
| thresholds | slow_sample_22 | threshold3_mv | -5.159 |
| thresholds | slow_sample_22 | threshold4_mv | 42.476 |
| thresholds | slow_sample_22 | threshold5_mv | 90.493 |
| thresholds | slow_sample_22 | threshold6_mv | 141.508 |
| thresholds | slow_sample_22 | lsb_mv | 47.288 |
| thresholds | slow_sample_22 | offset_mv | -3.404 |
| thresholds | slow_sample_22 | error_lsb | 0.0705 |
| thresholds | slow_sample_22 | op_stepping | 4 |
| thresholds | slow_sample_22 | note | error |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | failed |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | note | gmin stepping |
| thresholds | slow_sample_23 | threshold0_mv | -145.927 |
| thresholds | slow_sample_23 | threshold1_mv | -92.780 |
| thresholds | slow_sample_23 | threshold2_mv | -47.214 |
| thresholds | slow_sample_23 | threshold3_mv | 2.165 |
| thresholds | slow_sample_23 | threshold4_mv | 49.418 |
| thresholds | slow_sample_23 | threshold5_mv | 92.490 |
| thresholds | slow_sample_23 | threshold6_mv | 140.278 |
| thresholds | slow_sample_23 | lsb_mv | 47.350 |
| thresholds | slow_sample_23 | offset_mv | -0.224 |
| thresholds | slow_sample_23 | error_lsb | 0.0772 |
| thresholds | slow_sample_23 | op_stepping | 4 |
| thresholds | slow_sample_23 | note | error |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | note | gmin stepping |
| thresholds | slow_sample_24 | threshold0_mv | -139.447 |
| thresholds | slow_sample_24 | threshold1_mv | -96.160 |
| thresholds | slow_sample_24 | threshold2_mv | -51.355 |
| thresholds | slow_sample_24 | threshold3_mv | -2.812 |
| thresholds | slow_sample_24 | threshold4_mv | 44.076 |
| thresholds | slow_sample_24 | threshold5_mv | 96.824 |
| thresholds | slow_sample_24 | threshold6_mv | 141.776 |
| thresholds | slow_sample_24 | lsb_mv | 47.324 |
| thresholds | slow_sample_24 | offset_mv | -1.014 |
| thresholds | slow_sample_24 | error_lsb | 0.0748 |
| thresholds | slow_sample_24 | op_stepping | 3 |
| thresholds | slow_sample_24 | note | error |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | note | gmin stepping |
| thresholds | slow_sample_25 | threshold0_mv | -145.789 |
| thresholds | slow_sample_25 | threshold1_mv | -96.900 |
| thresholds | slow_sample_25 | threshold2_mv | -51.082 |
| thresholds | slow_sample_25 | threshold3_mv | -3.487 |
| thresholds | slow_sample_25 | threshold4_mv | 46.475 |
| thresholds | slow_sample_25 | threshold5_mv | 92.584 |
| thresholds | slow_sample_25 | threshold6_mv | 139.006 |
| thresholds | slow_sample_25 | lsb_mv | 47.533 |
| thresholds | slow_sample_25 | offset_mv | -2.742 |
| thresholds | slow_sample_25 | error_lsb | 0.0354 |
| thresholds | slow_sample_25 | op_stepping | 3 |
| thresholds | slow_sample_25 | note | error |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | note | gmin stepping |
| thresholds | slow_sample_26 | threshold0_mv | -138.991 |
| thresholds | slow_sample_26 | threshold1_mv | -99.454 |
| thresholds | slow_sample_26 | threshold2_mv | -51.842 |
| thresholds | slow_sample_26 | threshold3_mv | -1.822 |
| thresholds | slow_sample_26 | threshold4_mv | 48.388 |
| thresholds | slow_sample_26 | threshold5_mv | 98.448 |
| thresholds | slow_sample_26 | threshold6_mv | 145.683 |
| thresholds | slow_sample_26 | lsb_mv | 48.216 |
| thresholds | slow_sample_26 | offset_mv | 0.059 |
| thresholds | slow_sample_26 | error_lsb | 0.1161 |
| thresholds | slow_sample_26 | op_stepping | 3 |
| thresholds | slow_sample_26 | note | error |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | note | gmin stepping |
| thresholds | slow_sample_27 | threshold0_mv | -139.072 |
| thresholds | slow_sample_27 | threshold1_mv | -91.994 |
| thresholds | slow_sample_27 | threshold2_mv | -44.329 |
| thresholds | slow_sample_27 | threshold3_mv | 3.961 |
| thresholds | slow_sample_27 | threshold4_mv | 49.267 |
| thresholds | slow_sample_27 | threshold5_mv | 99.760 |
| thresholds | slow_sample_27 | threshold6_mv | 146.327 |
| thresholds | slow_sample_27 | lsb_mv | 47.618 |
| thresholds | slow_sample_27 | offset_mv | 3.417 |
| thresholds | slow_sample_27 | error_lsb | 0.0371 |
| thresholds | slow_sample_27 | op_stepping | 3 |
| thresholds | slow_sample_27 | note | error |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | note | gmin stepping |
| thresholds | slow_sample_28 | threshold0_mv | -139.112 |
| thresholds | slow_sample_28 | threshold1_mv | -94.162 |
| thresholds | slow_sample_28 | threshold2_mv | -47.300 |
| thresholds | slow_sample_28 | threshold3_mv | 1.600 |
| thresholds | slow_sample_28 | threshold4_mv | 44.581 |
| thresholds | slow_sample_28 | threshold5_mv | 99.572 |
| thresholds | slow_sample_28 | threshold6_mv | 147.355 |
| thresholds | slow_sample_28 | lsb_mv | 47.813 |
| thresholds | slow_sample_28 | offset_mv | 1.790 |
| thresholds | slow_sample_28 | error_lsb | 0.1050 |
| thresholds | slow_sample_28 | op_stepping | 3 |
| thresholds | slow_sample_28 | note | error |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | failed |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | note | gmin stepping |
| thresholds | slow_sample_29 | threshold0_mv | -141.538 |
| thresholds | slow_sample_29 | threshold1_mv | -92.990 |
| thresholds | slow_sample_29 | threshold2_mv | -52.392 |
| thresholds | slow_sample_29 | threshold3_mv | 2.744 |
| thresholds | slow_sample_29 | threshold4_mv | 40.758 |
| thresholds | slow_sample_29 | threshold5_mv | 90.466 |
| thresholds | slow_sample_29 | threshold6_mv | 144.155 |
| thresholds | slow_sample_29 | lsb_mv | 47.041 |
| thresholds | slow_sample_29 | offset_mv | -1.257 |
| thresholds | slow_sample_29 | error_lsb | 0.1068 |
| thresholds | slow_sample_29 | op_stepping | 4 |
| thresholds | slow_sample_29 | note | error |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | note | gmin stepping |
| thresholds | slow_sample_3 | threshold0_mv | -136.813 |
| thresholds | slow_sample_3 | threshold1_mv | -95.757 |
| thresholds | slow_sample_3 | threshold2_mv | -46.116 |
| thresholds | slow_sample_3 | threshold3_mv | 3.451 |
| thresholds | slow_sample_3 | threshold4_mv | 49.954 |
| thresholds | slow_sample_3 | threshold5_mv | 94.108 |
| thresholds | slow_sample_3 | threshold6_mv | 144.623 |
| thresholds | slow_sample_3 | lsb_mv | 47.147 |
| thresholds | slow_sample_3 | offset_mv | 1.922 |
| thresholds | slow_sample_3 | error_lsb | 0.0718 |
| thresholds | slow_sample_3 | op_stepping | 3 |
| thresholds | slow_sample_3 | note | error |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | note | gmin stepping |
| thresholds | slow_sample_30 | threshold0_mv | -142.433 |
| thresholds | slow_sample_30 | threshold1_mv | -97.836 |
| thresholds | slow_sample_30 | threshold2_mv | -51.470 |
| thresholds | slow_sample_30 | threshold3_mv | -4.381 |
| thresholds | slow_sample_30 | threshold4_mv | 44.123 |
| thresholds | slow_sample_30 | threshold5_mv | 88.860 |
| thresholds | slow_sample_30 | threshold6_mv | 135.159 |
| thresholds | slow_sample_30 | lsb_mv | 46.491 |
| thresholds | slow_sample_30 | offset_mv | -3.997 |
| thresholds | slow_sample_30 | error_lsb | 0.0350 |
| thresholds | slow_sample_30 | op_stepping | 3 |
| thresholds | slow_sample_30 | note | error |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | note | gmin stepping |
| thresholds | slow_sample_4 | threshold0_mv | -133.407 |
| thresholds | slow_sample_4 | threshold1_mv | -90.688 |
| thresholds | slow_sample_4 | threshold2_mv | -45.546 |
| thresholds | slow_sample_4 | threshold3_mv | -4.243 |
| thresholds | slow_sample_4 | threshold4_mv | 49.664 |
| thresholds | slow_sample_4 | threshold5_mv | 97.670 |
| thresholds | slow_sample_4 | threshold6_mv | 141.353 |
| thresholds | slow_sample_4 | lsb_mv | 46.293 |
| thresholds | slow_sample_4 | offset_mv | 2.115 |
| thresholds | slow_sample_4 | error_lsb | 0.1373 |
| thresholds | slow_sample_4 | op_stepping | 3 |
| thresholds | slow_sample_4 | note | error |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | note | gmin stepping |
| thresholds | slow_sample_5 | threshold0_mv | -142.571 |
| thresholds | slow_sample_5 | threshold1_mv | -98.326 |
| thresholds | slow_sample_5 | threshold2_mv | -46.243 |
| thresholds | slow_sample_5 | threshold3_mv | 2.626 |
| thresholds | slow_sample_5 | threshold4_mv | 47.714 |
| thresholds | slow_sample_5 | threshold5_mv | 92.047 |
| thresholds | slow_sample_5 | threshold6_mv | 146.361 |
| thresholds | slow_sample_5 | lsb_mv | 47.911 |
| thresholds | slow_sample_5 | offset_mv | 0.230 |
| thresholds | slow_sample_5 | error_lsb | 0.0836 |
| thresholds | slow_sample_5 | op_stepping | 3 |
| thresholds | slow_sample_5 | note | error |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | note | gmin stepping |
| thresholds | slow_sample_6 | threshold0_mv | -141.048 |
| thresholds | slow_sample_6 | threshold1_mv | -96.405 |
| thresholds | slow_sample_6 | threshold2_mv | -46.728 |
| thresholds | slow_sample_6 | threshold3_mv | 2.771 |
| thresholds | slow_sample_6 | threshold4_mv | 47.170 |
| thresholds | slow_sample_6 | threshold5_mv | 94.859 |
| thresholds | slow_sample_6 | threshold6_mv | 139.905 |
| thresholds | slow_sample_6 | lsb_mv | 47.117 |
| thresholds | slow_sample_6 | offset_mv | 0.075 |
| thresholds | slow_sample_6 | error_lsb | 0.0572 |
| thresholds | slow_sample_6 | op_stepping | 3 |
| thresholds | slow_sample_6 | note | error |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | failed |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | note | gmin stepping |
| thresholds | slow_sample_7 | threshold0_mv | -141.283 |
| thresholds | slow_sample_7 | threshold1_mv | -87.876 |
| thresholds | slow_sample_7 | threshold2_mv | -39.003 |
| thresholds | slow_sample_7 | threshold3_mv | 4.077 |
| thresholds | slow_sample_7 | threshold4_mv | 49.033 |
| thresholds | slow_sample_7 | threshold5_mv | 97.899 |
| thresholds | slow_sample_7 | threshold6_mv | 145.114 |
| thresholds | slow_sample_7 | lsb_mv | 47.099 |
| thresholds | slow_sample_7 | offset_mv | 3.994 |
| thresholds | slow_sample_7 | error_lsb | 0.0871 |
| thresholds | slow_sample_7 | op_stepping | 4 |
| thresholds | slow_sample_7 | note | error |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | note | gmin stepping |
| thresholds | slow_sample_8 | threshold0_mv | -141.018 |
| thresholds | slow_sample_8 | threshold1_mv | -97.328 |
| thresholds | slow_sample_8 | threshold2_mv | -48.076 |
| thresholds | slow_sample_8 | threshold3_mv | -5.268 |
| thresholds | slow_sample_8 | threshold4_mv | 46.376 |
| thresholds | slow_sample_8 | threshold5_mv | 88.134 |
| thresholds | slow_sample_8 | threshold6_mv | 142.832 |
| thresholds | slow_sample_8 | lsb_mv | 47.033 |
| thresholds | slow_sample_8 | offset_mv | -2.050 |
| thresholds | slow_sample_8 | error_lsb | 0.0826 |
| thresholds | slow_sample_8 | op_stepping | 3 |
| thresholds | slow_sample_8 | note | error |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | note | gmin stepping |
| thresholds | slow_sample_9 | threshold0_mv | -149.204 |
| thresholds | slow_sample_9 | threshold1_mv | -95.906 |
| thresholds | slow_sample_9 | threshold2_mv | -48.805 |
| thresholds | slow_sample_9 | threshold3_mv | 0.080 |
| thresholds | slow_sample_9 | threshold4_mv | 49.030 |
| thresholds | slow_sample_9 | threshold5_mv | 94.599 |
| thresholds | slow_sample_9 | threshold6_mv | 148.443 |
| thresholds | slow_sample_9 | lsb_mv | 48.992 |
| thresholds | slow_sample_9 | offset_mv | -0.252 |
| thresholds | slow_sample_9 | error_lsb | 0.0640 |
| thresholds | slow_sample_9 | op_stepping | 3 |
| thresholds | slow_sample_9 | note | error |
| thresholds | tt | note | gmin stepping |
| thresholds | tt | note | gmin stepping |
| thresholds | tt | threshold0_mv | -150.175 |
| thresholds | tt | threshold1_mv | -100.105 |
| thresholds | tt | threshold2_mv | -50.047 |
| thresholds | tt | threshold3_mv | -0.000 |
| thresholds | tt | threshold4_mv | 50.047 |
| thresholds | tt | threshold5_mv | 100.105 |
| thresholds | tt | threshold6_mv | 150.175 |
| thresholds | tt | lsb_mv | 50.056 |
| thresholds | tt | offset_mv | 0.000 |
| thresholds | tt | error_lsb | 0.0002 |
| thresholds | tt | op_stepping | 1 |
| thresholds | tt | note | error |
| thresholds | tt_sample_1 | note | gmin stepping |
| thresholds | tt_sample_1 | note | gmin stepping |
| thresholds | tt_sample_1 | threshold0_mv | -153.349 |
| thresholds | tt_sample_1 | threshold1_mv | -109.229 |
| thresholds | tt_sample_1 | threshold2_mv | -53.296 |
| thresholds | tt_sample_1 | threshold3_mv | 1.338 |
| thresholds | tt_sample_1 | threshold4_mv | 42.965 |
| thresholds | tt_sample_1 | threshold5_mv | 88.300 |
| thresholds | tt_sample_1 | threshold6_mv | 152.547 |
| thresholds | tt_sample_1 | lsb_mv | 50.322 |
| thresholds | tt_sample_1 | offset_mv | -4.389 |
| thresholds | tt_sample_1 | error_lsb | 0.1581 |
| thresholds | tt_sample_1 | op_stepping | 1 |
| thresholds | tt_sample_1 | note | error |
| thresholds | tt_sample_10 | note | gmin stepping |
| thresholds | tt_sample_10 | note | gmin stepping |
| thresholds | tt_sample_10 | threshold0_mv | -152.307 |
| thresholds | tt_sample_10 | threshold1_mv | -103.109 |
| thresholds | tt_sample_10 | threshold2_mv | -49.457 |
| thresholds | tt_sample_10 | threshold3_mv | 9.689 |
| thresholds | tt_sample_10 | threshold4_mv | 44.475 |
| thresholds | tt_sample_10 | threshold5_mv | 100.913 |
| thresholds | tt_sample_10 | threshold6_mv | 150.162 |
| thresholds | tt_sample_10 | lsb_mv | 50.335 |
| thresholds | tt_sample_10 | offset_mv | 0.052 |
| thresholds | tt_sample_10 | error_lsb | 0.1914 |
| thresholds | tt_sample_10 | op_stepping | 1 |
| thresholds | tt_sample_10 | note | error |
| thresholds | tt_sample_11 | note | gmin stepping |
| thresholds | tt_sample_11 | note | failed |
| thresholds | tt_sample_11 | note | gmin stepping |
| thresholds | tt_sample_11 | note | gmin stepping |
| thresholds | tt_sample_11 | threshold0_mv | -155.052 |
| thresholds | tt_sample_11 | threshold1_mv | -96.169 |
| thresholds | tt_sample_11 | threshold2_mv | -45.388 |
| thresholds | tt_sample_11 | threshold3_mv | -3.007 |
| thresholds | tt_sample_11 | threshold4_mv | 50.392 |
| thresholds | tt_sample_11 | threshold5_mv | 97.651 |
| thresholds | tt_sample_11 | threshold6_mv | 149.801 |
| thresholds | tt_sample_11 | lsb_mv | 49.928 |
| thresholds | tt_sample_11 | offset_mv | -0.253 |
| thresholds | tt_sample_11 | error_lsb | 0.1005 |
| thresholds | tt_sample_11 | op_stepping | 2 |
| thresholds | tt_sample_11 | note | error |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | note | gmin stepping |
| thresholds | tt_sample_12 | threshold0_mv | -138.860 |
| thresholds | tt_sample_12 | threshold1_mv | -98.976 |
| thresholds | tt_sample_12 | threshold2_mv | -43.446 |
| thresholds | tt_sample_12 | threshold3_mv | 2.048 |
| thresholds | tt_sample_12 | threshold4_mv | 52.100 |
| thresholds | tt_sample_12 | threshold5_mv | 112.182 |
| thresholds | tt_sample_12 | threshold6_mv | 148.612 |
| thresholds | tt_sample_12 | lsb_mv | 49.296 |
| thresholds | tt_sample_12 | offset_mv | 4.809 |
| thresholds | tt_sample_12 | error_lsb | 0.1782 |
| thresholds | tt_sample_12 | op_stepping | 2 |
| thresholds | tt_sample_12 | note | error |
| thresholds | tt_sample_13 | note | gmin stepping |
| thresholds | tt_sample_13 | note | failed |
| thresholds | tt_sample_13 | note | gmin stepping |
| thresholds | tt_sample_13 | note | gmin stepping |
| thresholds | tt_sample_13 | threshold0_mv | -150.993 |
| thresholds | tt_sample_13 | threshold1_mv | -100.784 |
| thresholds | tt_sample_13 | threshold2_mv | -53.301 |
| thresholds | tt_sample_13 | threshold3_mv | 2.030 |
| thresholds | tt_sample_13 | threshold4_mv | 53.397 |
| thresholds | tt_sample_13 | threshold5_mv | 97.388 |
| thresholds | tt_sample_13 | threshold6_mv | 153.202 |
| thresholds | tt_sample_13 | lsb_mv | 50.558 |
| thresholds | tt_sample_13 | offset_mv | 0.134 |
| thresholds | tt_sample_13 | error_lsb | 0.0764 |
| thresholds | tt_sample_13 | op_stepping | 2 |
| thresholds | tt_sample_13 | note | error |
| thresholds | tt_sample_14 | note | gmin stepping |
| thresholds | tt_sample_14 | note | gmin stepping |
| thresholds | tt_sample_14 | threshold0_mv | -147.595 |
| thresholds | tt_sample_14 | threshold1_mv | -103.090 |
| thresholds | tt_sample_14 | threshold2_mv | -47.841 |
| thresholds | tt_sample_14 | threshold3_mv | 0.833 |
| thresholds | tt_sample_14 | threshold4_mv | 51.675 |
| thresholds | tt_sample_14 | threshold5_mv | 102.309 |
| thresholds | tt_sample_14 | threshold6_mv | 146.556 |
| thresholds | tt_sample_14 | lsb_mv | 49.742 |
| thresholds | tt_sample_14 | offset_mv | 0.407 |
| thresholds | tt_sample_14 | error_lsb | 0.0807 |
| thresholds | tt_sample_14 | op_stepping | 1 |
| thresholds | tt_sample_14 | note | error |
| thresholds | tt_sample_15 | note | gmin stepping |
| thresholds | tt_sample_15 | note | gmin stepping |
| thresholds | tt_sample_15 | threshold0_mv | -155.064 |
| thresholds | tt_sample_15 | threshold1_mv | -106.504 |
| thresholds | tt_sample_15 | threshold2_mv | -48.970 |
| thresholds | tt_sample_15 | threshold3_mv | -1.447 |
| thresholds | tt_sample_15 | threshold4_mv | 57.832 |
| thresholds | tt_sample_15 | threshold5_mv | 98.239 |
| thresholds | tt_sample_15 | threshold6_mv | 158.767 |
| thresholds | tt_sample_15 | lsb_mv | 52.064 |
| thresholds | tt_sample_15 | offset_mv | 0.408 |
| thresholds | tt_sample_15 | error_lsb | 0.1209 |
| thresholds | tt_sample_15 | op_stepping | 1 |
| thresholds | tt_sample_15 | note | error |
| thresholds | tt_sample_16 | note | gmin stepping |
| thresholds | tt_sample_16 | note | failed |
| thresholds | tt_sample_16 | note | gmin stepping |
| thresholds | tt_sample_16 | note | gmin stepping |
| thresholds | tt_sample_16 | threshold0_mv | -152.516 |
| thresholds | tt_sample_16 | threshold1_mv | -104.036 |
| thresholds | tt_sample_16 | threshold2_mv | -46.911 |
| thresholds | tt_sample_16 | threshold3_mv | 2.690 |
| thresholds | tt_sample_16 | threshold4_mv | 42.854 |
| thresholds | tt_sample_16 | threshold5_mv | 103.549 |
| thresholds | tt_sample_16 | threshold6_mv | 157.448 |
| thresholds | tt_sample_16 | lsb_mv | 51.244 |
| thresholds | tt_sample_16 | offset_mv | 0.440 |
| thresholds | tt_sample_16 | error_lsb | 0.1723 |
| thresholds | tt_sample_16 | op_stepping | 2 |
| thresholds | tt_sample_16 | note | error |
| thresholds | tt_sample_17 | note | gmin stepping |
| thresholds | tt_sample_17 | note | failed |
| thresholds | tt_sample_17 | note | gmin stepping |
| thresholds | tt_sample_17 | note | gmin stepping |
| thresholds | tt_sample_17 | threshold0_mv | -155.356 |
| thresholds | tt_sample_17 | threshold1_mv | -105.626 |
| thresholds | tt_sample_17 | threshold2_mv | -56.619 |
| thresholds | tt_sample_17 | threshold3_mv | -2.840 |
| thresholds | tt_sample_17 | threshold4_mv | 45.045 |
| thresholds | tt_sample_17 | threshold5_mv | 94.931 |
| thresholds | tt_sample_17 | threshold6_mv | 140.240 |
| thresholds | tt_sample_17 | lsb_mv | 49.627 |
| thresholds | tt_sample_17 | offset_mv | -5.746 |
| thresholds | tt_sample_17 | error_lsb | 0.0586 |
| thresholds | tt_sample_17 | op_stepping | 2 |
| thresholds | tt_sample_17 | note | error |
| thresholds | tt_sample_18 | note | gmin stepping |
| thresholds | tt_sample_18 | note | gmin stepping |
| thresholds | tt_sample_18 | threshold0_mv | -155.060 |
| thresholds | tt_sample_18 | threshold1_mv | -102.106 |
| thresholds | tt_sample_18 | threshold2_mv | -47.490 |
| thresholds | tt_sample_18 | threshold3_mv | -3.631 |
| thresholds | tt_sample_18 | threshold4_mv | 46.904 |
| thresholds | tt_sample_18 | threshold5_mv | 96.644 |
| thresholds | tt_sample_18 | threshold6_mv | 150.065 |
| thresholds | tt_sample_18 | lsb_mv | 50.260 |
| thresholds | tt_sample_18 | offset_mv | -2.096 |
| thresholds | tt_sample_18 | error_lsb | 0.0968 |
| thresholds | tt_sample_18 | op_stepping | 1 |
| thresholds | tt_sample_18 | note | error |
| thresholds | tt_sample_19 | note | gmin stepping |
| thresholds | tt_sample_19 | note | failed |
| thresholds | tt_sample_19 | note | gmin stepping |
| thresholds | tt_sample_19 | note | gmin stepping |
| thresholds | tt_sample_19 | threshold0_mv | -155.937 |
| thresholds | tt_sample_19 | threshold1_mv | -101.766 |
| thresholds | tt_sample_19 | threshold2_mv | -51.923 |
| thresholds | tt_sample_19 | threshold3_mv | -1.975 |
| thresholds | tt_sample_19 | threshold4_mv | 46.133 |
| thresholds | tt_sample_19 | threshold5_mv | 98.109 |
| thresholds | tt_sample_19 | threshold6_mv | 152.571 |
| thresholds | tt_sample_19 | lsb_mv | 50.833 |
| thresholds | tt_sample_19 | offset_mv | -2.113 |
| thresholds | tt_sample_19 | error_lsb | 0.0509 |
| thresholds | tt_sample_19 | op_stepping | 2 |
| thresholds | tt_sample_19 | note | error |
| thresholds | tt_sample_2 | note | gmin stepping |
| thresholds | tt_sample_2 | note | failed |
| thresholds | tt_sample_2 | note | gmin stepping |
| thresholds | tt_sample_2 | note | gmin stepping |
| thresholds | tt_sample_2 | threshold0_mv | -146.035 |
| thresholds | tt_sample_2 | threshold1_mv | -104.436 |
| thresholds | tt_sample_2 | threshold2_mv | -53.451 |
| thresholds | tt_sample_2 | threshold3_mv | -5.827 |
| thresholds | tt_sample_2 | threshold4_mv | 52.050 |
| thresholds | tt_sample_2 | threshold5_mv | 99.559 |
| thresholds | tt_sample_2 | threshold6_mv | 154.886 |
| thresholds | tt_sample_2 | lsb_mv | 50.580 |
| thresholds | tt_sample_2 | offset_mv | -0.465 |
| thresholds | tt_sample_2 | error_lsb | 0.1220 |
| thresholds | tt_sample_2 | op_stepping | 2 |
| thresholds | tt_sample_2 | note | error |
| thresholds | tt_sample_20 | note | gmin stepping |
| thresholds | tt_sample_20 | note | gmin stepping |
| thresholds | tt_sample_20 | threshold0_mv | -149.678 |
| thresholds | tt_sample_20 | threshold1_mv | -102.049 |
| thresholds | tt_sample_20 | threshold2_mv | -47.228 |
| thresholds | tt_sample_20 | threshold3_mv | 4.263 |
| thresholds | tt_sample_20 | threshold4_mv | 50.445 |
| thresholds | tt_sample_20 | threshold5_mv | 96.596 |
| thresholds | tt_sample_20 | threshold6_mv | 147.054 |
| thresholds | tt_sample_20 | lsb_mv | 49.470 |
| thresholds | tt_sample_20 | offset_mv | -0.085 |
| thresholds | tt_sample_20 | error_lsb | 0.0879 |
| thresholds | tt_sample_20 | op_stepping | 1 |
| thresholds | tt_sample_20 | note | error |
| thresholds | tt_sample_21 | note | gmin stepping |
| thresholds | tt_sample_21 | note | gmin stepping |
| thresholds | tt_sample_21 | threshold0_mv | -151.179 |
| thresholds | tt_sample_21 | threshold1_mv | -96.342 |
| thresholds | tt_sample_21 | threshold2_mv | -53.732 |
| thresholds | tt_sample_21 | threshold3_mv | 4.719 |
| thresholds | tt_sample_21 | threshold4_mv | 50.612 |
| thresholds | tt_sample_21 | threshold5_mv | 101.978 |
| thresholds | tt_sample_21 | threshold6_mv | 150.111 |
| thresholds | tt_sample_21 | lsb_mv | 50.173 |
| thresholds | tt_sample_21 | offset_mv | 0.881 |
| thresholds | tt_sample_21 | error_lsb | 0.0885 |
| thresholds | tt_sample_21 | op_stepping | 1 |
| thresholds | tt_sample_21 | note | error |
| thresholds | tt_sample_22 | note | gmin stepping |
| thresholds | tt_sample_22 | note | gmin stepping |
| thresholds | tt_sample_22 | threshold0_mv | -152.728 |
| thresholds | tt_sample_22 | threshold1_mv | -100.820 |
| thresholds | tt_sample_22 | threshold2_mv | -57.916 |
| thresholds | tt_sample_22 | threshold3_mv | -6.171 |
| thresholds | tt_sample_22 | threshold4_mv | 44.204 |
| thresholds | tt_sample_22 | threshold5_mv | 95.616 |
| thresholds | tt_sample_22 | threshold6_mv | 149.707 |
| thresholds | tt_sample_22 | lsb_mv | 50.082 |
| thresholds | tt_sample_22 | offset_mv | -4.015 |
| thresholds | tt_sample_22 | error_lsb | 0.0762 |
| thresholds | tt_sample_22 | op_stepping | 1 |
| thresholds | tt_sample_22 | note | error |
| thresholds | tt_sample_23 | note | gmin stepping |
| thresholds | tt_sample_23 | note | gmin stepping |
| thresholds | tt_sample_23 | threshold0_mv | -154.045 |
| thresholds | tt_sample_23 | threshold1_mv | -97.665 |
| thresholds | tt_sample_23 | threshold2_mv | -49.840 |
| thresholds | tt_sample_23 | threshold3_mv | 2.673 |
| thresholds | tt_sample_23 | threshold4_mv | 53.811 |
| thresholds | tt_sample_23 | threshold5_mv | 97.650 |
| thresholds | tt_sample_23 | threshold6_mv | 147.965 |
| thresholds | tt_sample_23 | lsb_mv | 50.011 |
| thresholds | tt_sample_23 | offset_mv | 0.078 |
| thresholds | tt_sample_23 | error_lsb | 0.0818 |
| thresholds | tt_sample_23 | op_stepping | 1 |
| thresholds | tt_sample_23 | note | error |
| thresholds | tt_sample_24 | note | gmin stepping |
| thresholds | tt_sample_24 | note | gmin stepping |
| thresholds | tt_sample_24 | threshold0_mv | -146.593 |
| thresholds | tt_sample_24 | threshold1_mv | -101.631 |
| thresholds | tt_sample_24 | threshold2_mv | -55.185 |
| thresholds | tt_sample_24 | threshold3_mv | -2.772 |
| thresholds | tt_sample_24 | threshold4_mv | 45.736 |
| thresholds | tt_sample_24 | threshold5_mv | 102.582 |
| thresholds | tt_sample_24 | threshold6_mv | 149.472 |
| thresholds | tt_sample_24 | lsb_mv | 49.912 |
| thresholds | tt_sample_24 | offset_mv | -1.199 |
| thresholds | tt_sample_24 | error_lsb | 0.0870 |
| thresholds | tt_sample_24 | op_stepping | 1 |
| thresholds | tt_sample_24 | note | error |
| thresholds | tt_sample_25 | note | gmin stepping |
| thresholds | tt_sample_25 | note | gmin stepping |
| thresholds | tt_sample_25 | threshold0_mv | -155.231 |
| thresholds | tt_sample_25 | threshold1_mv | -102.847 |
| thresholds | tt_sample_25 | threshold2_mv | -55.153 |
| thresholds | tt_sample_25 | threshold3_mv | -4.427 |
| thresholds | tt_sample_25 | threshold4_mv | 48.556 |
| thresholds | tt_sample_25 | threshold5_mv | 97.506 |
| thresholds | tt_sample_25 | threshold6_mv | 145.503 |
| thresholds | tt_sample_25 | lsb_mv | 50.236 |
| thresholds | tt_sample_25 | offset_mv | -3.727 |
| thresholds | tt_sample_25 | error_lsb | 0.0407 |
| thresholds | tt_sample_25 | op_stepping | 1 |
| thresholds | tt_sample_25 | note | error |
| thresholds | tt_sample_26 | note | gmin stepping |
| thresholds | tt_sample_26 | note | gmin stepping |
| thresholds | tt_sample_26 | threshold0_mv | -146.529 |
| thresholds | tt_sample_26 | threshold1_mv | -106.685 |
| thresholds | tt_sample_26 | threshold2_mv | -55.672 |
| thresholds | tt_sample_26 | threshold3_mv | -2.316 |
| thresholds | tt_sample_26 | threshold4_mv | 51.818 |
| thresholds | tt_sample_26 | threshold5_mv | 104.688 |
| thresholds | tt_sample_26 | threshold6_mv | 154.777 |
| thresholds | tt_sample_26 | lsb_mv | 51.220 |
| thresholds | tt_sample_26 | offset_mv | 0.012 |
| thresholds | tt_sample_26 | error_lsb | 0.1390 |
| thresholds | tt_sample_26 | op_stepping | 1 |
| thresholds | tt_sample_26 | note | error |
| thresholds | tt_sample_27 | note | gmin stepping |
| thresholds | tt_sample_27 | note | gmin stepping |
| thresholds | tt_sample_27 | threshold0_mv | -146.476 |
| thresholds | tt_sample_27 | threshold1_mv | -96.959 |
| thresholds | tt_sample_27 | threshold2_mv | -46.001 |
| thresholds | tt_sample_27 | threshold3_mv | 4.758 |
| thresholds | tt_sample_27 | threshold4_mv | 52.926 |
| thresholds | tt_sample_27 | threshold5_mv | 106.515 |
| thresholds | tt_sample_27 | threshold6_mv | 155.329 |
| thresholds | tt_sample_27 | lsb_mv | 50.403 |
| thresholds | tt_sample_27 | offset_mv | 4.299 |
| thresholds | tt_sample_27 | error_lsb | 0.0352 |
| thresholds | tt_sample_27 | op_stepping | 1 |
| thresholds | tt_sample_27 | note | error |
| thresholds | tt_sample_28 | note | gmin stepping |
| thresholds | tt_sample_28 | note | gmin stepping |
| thresholds | tt_sample_28 | threshold0_mv | -146.719 |
| thresholds | tt_sample_28 | threshold1_mv | -99.001 |
| thresholds | tt_sample_28 | threshold2_mv | -49.660 |
| thresholds | tt_sample_28 | threshold3_mv | 2.120 |
| thresholds | tt_sample_28 | threshold4_mv | 46.188 |
| thresholds | tt_sample_28 | threshold5_mv | 105.948 |
| thresholds | tt_sample_28 | threshold6_mv | 156.690 |
| thresholds | tt_sample_28 | lsb_mv | 50.571 |
| thresholds | tt_sample_28 | offset_mv | 2.224 |
| thresholds | tt_sample_28 | error_lsb | 0.1306 |
| thresholds | tt_sample_28 | op_stepping | 1 |
| thresholds | tt_sample_28 | note | error |
| thresholds | tt_sample_29 | note | gmin stepping |
| thresholds | tt_sample_29 | note | failed |
| thresholds | tt_sample_29 | note | gmin stepping |
| thresholds | tt_sample_29 | note | gmin stepping |
| thresholds | tt_sample_29 | threshold0_mv | -150.157 |
| thresholds | tt_sample_29 | threshold1_mv | -97.813 |
| thresholds | tt_sample_29 | threshold2_mv | -56.170 |
| thresholds | tt_sample_29 | threshold3_mv | 3.203 |
| thresholds | tt_sample_29 | threshold4_mv | 42.182 |
| thresholds | tt_sample_29 | threshold5_mv | 95.012 |
| thresholds | tt_sample_29 | threshold6_mv | 152.695 |
| thresholds | tt_sample_29 | lsb_mv | 49.734 |
| thresholds | tt_sample_29 | offset_mv | -1.578 |
| thresholds | tt_sample_29 | error_lsb | 0.1201 |
| thresholds | tt_sample_29 | op_stepping | 2 |
| thresholds | tt_sample_29 | note | error |
| thresholds | tt_sample_3 | note | gmin stepping |
| thresholds | tt_sample_3 | note | failed |
| thresholds | tt_sample_3 | note | gmin stepping |
| thresholds | tt_sample_3 | note | gmin stepping |
| thresholds | tt_sample_3 | threshold0_mv | -144.225 |
| thresholds | tt_sample_3 | threshold1_mv | -101.654 |
| thresholds | tt_sample_3 | threshold2_mv | -48.778 |
| thresholds | tt_sample_3 | threshold3_mv | 3.988 |
| thresholds | tt_sample_3 | threshold4_mv | 53.862 |
| thresholds | tt_sample_3 | threshold5_mv | 98.555 |
| thresholds | tt_sample_3 | threshold6_mv | 153.746 |
| thresholds | tt_sample_3 | lsb_mv | 49.892 |
| thresholds | tt_sample_3 | offset_mv | 2.213 |
| thresholds | tt_sample_3 | error_lsb | 0.0819 |
| thresholds | tt_sample_3 | op_stepping | 2 |
| thresholds | tt_sample_3 | note | error |
| thresholds | tt_sample_30 | note | gmin stepping |
| thresholds | tt_sample_30 | note | gmin stepping |
| thresholds | tt_sample_30 | threshold0_mv | -151.663 |
| thresholds | tt_sample_30 | threshold1_mv | -103.843 |
| thresholds | tt_sample_30 | threshold2_mv | -55.266 |
| thresholds | tt_sample_30 | threshold3_mv | -5.606 |
| thresholds | tt_sample_30 | threshold4_mv | 45.640 |
| thresholds | tt_sample_30 | threshold5_mv | 92.955 |
| thresholds | tt_sample_30 | threshold6_mv | 142.298 |
| thresholds | tt_sample_30 | lsb_mv | 49.157 |
| thresholds | tt_sample_30 | offset_mv | -5.069 |
| thresholds | tt_sample_30 | error_lsb | 0.0316 |
| thresholds | tt_sample_30 | op_stepping | 1 |
| thresholds | tt_sample_30 | note | error |
| thresholds | tt_sample_4 | note | gmin stepping |
| thresholds | tt_sample_4 | note | gmin stepping |
| thresholds | tt_sample_4 | threshold0_mv | -139.843 |
| thresholds | tt_sample_4 | threshold1_mv | -95.219 |
| thresholds | tt_sample_4 | threshold2_mv | -47.487 |
| thresholds | tt_sample_4 | threshold3_mv | -5.267 |
| thresholds | tt_sample_4 | threshold4_mv | 53.563 |
| thresholds | tt_sample_4 | threshold5_mv | 103.888 |
| thresholds | tt_sample_4 | threshold6_mv | 148.824 |
| thresholds | tt_sample_4 | lsb_mv | 48.759 |
| thresholds | tt_sample_4 | offset_mv | 2.637 |
| thresholds | tt_sample_4 | error_lsb | 0.1621 |
| thresholds | tt_sample_4 | op_stepping | 1 |
| thresholds | tt_sample_4 | note | error |
| thresholds | tt_sample_5 | note | gmin stepping |
| thresholds | tt_sample_5 | note | gmin stepping |
| thresholds | tt_sample_5 | threshold0_mv | -151.117 |
| thresholds | tt_sample_5 | threshold1_mv | -104.686 |
| thresholds | tt_sample_5 | threshold2_mv | -48.320 |
| thresholds | tt_sample_5 | threshold3_mv | 3.134 |
| thresholds | tt_sample_5 | threshold4_mv | 51.005 |
| thresholds | tt_sample_5 | threshold5_mv | 97.233 |
| thresholds | tt_sample_5 | threshold6_mv | 155.589 |
| thresholds | tt_sample_5 | lsb_mv | 50.831 |
| thresholds | tt_sample_5 | offset_mv | 0.405 |
| thresholds | tt_sample_5 | error_lsb | 0.0951 |
| thresholds | tt_sample_5 | op_stepping | 1 |
| thresholds | tt_sample_5 | note | error |
| thresholds | tt_sample_6 | note | gmin stepping |
| thresholds | tt_sample_6 | note | gmin stepping |
| thresholds | tt_sample_6 | threshold0_mv | -149.507 |
| thresholds | tt_sample_6 | threshold1_mv | -102.176 |
| thresholds | tt_sample_6 | threshold2_mv | -48.964 |
| thresholds | tt_sample_6 | threshold3_mv | 2.938 |
| thresholds | tt_sample_6 | threshold4_mv | 50.471 |
| thresholds | tt_sample_6 | threshold5_mv | 100.724 |
| thresholds | tt_sample_6 | threshold6_mv | 147.363 |
| thresholds | tt_sample_6 | lsb_mv | 49.852 |
| thresholds | tt_sample_6 | offset_mv | 0.121 |
| thresholds | tt_sample_6 | error_lsb | 0.0565 |
| thresholds | tt_sample_6 | op_stepping | 1 |
| thresholds | tt_sample_6 | note | error |
| thresholds | tt_sample_7 | note | gmin stepping |
| thresholds | tt_sample_7 | note | failed |
| thresholds | tt_sample_7 | note | gmin stepping |
| thresholds | tt_sample_7 | note | gmin stepping |
| thresholds | tt_sample_7 | threshold0_mv | -148.824 |
| thresholds | tt_sample_7 | threshold1_mv | -91.267 |
| thresholds | tt_sample_7 | threshold2_mv | -39.308 |
| thresholds | tt_sample_7 | threshold3_mv | 5.145 |
| thresholds | tt_sample_7 | threshold4_mv | 53.072 |
| thresholds | tt_sample_7 | threshold5_mv | 104.429 |
| thresholds | tt_sample_7 | threshold6_mv | 155.260 |
| thresholds | tt_sample_7 | lsb_mv | 49.858 |
| thresholds | tt_sample_7 | offset_mv | 5.501 |
| thresholds | tt_sample_7 | error_lsb | 0.1013 |
| thresholds | tt_sample_7 | op_stepping | 2 |
| thresholds | tt_sample_7 | note | error |
| thresholds | tt_sample_8 | note | gmin stepping |
| thresholds | tt_sample_8 | note | failed |
| thresholds | tt_sample_8 | note | gmin stepping |
| thresholds | tt_sample_8 | note | gmin stepping |
| thresholds | tt_sample_8 | threshold0_mv | -149.027 |
| thresholds | tt_sample_8 | threshold1_mv | -103.449 |
| thresholds | tt_sample_8 | threshold2_mv | -51.572 |
| thresholds | tt_sample_8 | threshold3_mv | -6.990 |
| thresholds | tt_sample_8 | threshold4_mv | 48.233 |
| thresholds | tt_sample_8 | threshold5_mv | 91.810 |
| thresholds | tt_sample_8 | threshold6_mv | 150.994 |
| thresholds | tt_sample_8 | lsb_mv | 49.657 |
| thresholds | tt_sample_8 | offset_mv | -2.857 |
| thresholds | tt_sample_8 | error_lsb | 0.0983 |
| thresholds | tt_sample_8 | op_stepping | 2 |
| thresholds | tt_sample_8 | note | error |
| thresholds | tt_sample_9 | note | gmin stepping |
| thresholds | tt_sample_9 | note | failed |
| thresholds | tt_sample_9 | note | gmin stepping |
| thresholds | tt_sample_9 | note | gmin stepping |
| thresholds | tt_sample_9 | threshold0_mv | -157.879 |
| thresholds | tt_sample_9 | threshold1_mv | -101.691 |
| thresholds | tt_sample_9 | threshold2_mv | -52.840 |
| thresholds | tt_sample_9 | threshold3_mv | -0.022 |
| thresholds | tt_sample_9 | threshold4_mv | 52.467 |
| thresholds | tt_sample_9 | threshold5_mv | 100.454 |
| thresholds | tt_sample_9 | threshold6_mv | 158.029 |
| thresholds | tt_sample_9 | lsb_mv | 52.047 |
| thresholds | tt_sample_9 | offset_mv | -0.212 |
| thresholds | tt_sample_9 | error_lsb | 0.0659 |
| thresholds | tt_sample_9 | op_stepping | 2 |
| thresholds | tt_sample_9 | note | error |

Threshold mismatch by device group, tt, 5 samples a group, rms in mV

| Group | Samples | Slice 0 | Slice 1 | Slice 2 | Slice 3 | Slice 4 | Slice 5 | Slice 6 |
|---|---|---|---|---|---|---|---|---|
| L2 followers | 5 | 1.47 | 0.57 | 1.46 | 1.14 | 2.99 | 1.58 | 0.95 |
| L2 sinks and diodes | 5 | 0.73 | 0.45 | 0.40 | 0.73 | 0.81 | 0.85 | 0.98 |
| signal pair | 5 | 1.36 | 1.57 | 1.20 | 1.23 | 1.85 | 0.89 | 1.03 |
| reference pair | 5 | 1.47 | 1.79 | 1.61 | 2.16 | 0.99 | 1.01 | 1.75 |
| tail sinks | 5 | 0.86 | 1.91 | 1.44 | 2.15 | 1.17 | 1.71 | 1.17 |
| summing loads | 4 | 0.54 | 1.07 | 0.58 | 0.79 | 0.55 | 0.47 | 1.02 |
| degeneration | 5 | 0.11 | 0.09 | 0.04 | 0.00 | 0.06 | 0.06 | 0.18 |
| transimpedance | 5 | 2.43 | 1.78 | 1.54 | 1.75 | 2.09 | 1.23 | 1.26 |
| latch | 5 | 1.42 | 0.81 | 0.88 | 1.54 | 0.68 | 1.04 | 1.80 |
| ladder | 5 | 0.08 | 0.05 | 0.05 | 0.00 | 0.05 | 0.05 | 0.08 |
| level-1 tree | 5 | 4.77 | 4.74 | 4.74 | 4.73 | 4.73 | 4.73 | 4.73 |
| bias | 5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| root sum square | | 6.20 | 6.11 | 5.85 | 6.41 | 6.55 | 5.76 | 5.97 |
