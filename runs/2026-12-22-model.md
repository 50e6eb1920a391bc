# model run of 2026-12-22

Made by `make model` on commit 1e77c64-dirty by benches/record.py. The slice instances are its extraction (make extract) and every other block is its schematic.

## 1 Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model ENOB against transistor ENOB at 968.75 MHz | at most 0.2 |  | bit |  |  |  | not measured |

## 2 Verdicts printed by signoff

```
model tt: pole1_ghz=23.45, pole2_ghz=23.46, pole_fit_rms=0.0499, termination=1, threshold0_mv=-150.15, threshold1_mv=-100.09, threshold2_mv=-50.04, threshold3_mv=-1.7526e-10, threshold4_mv=50.04, threshold5_mv=100.09, threshold6_mv=150.15, lsb_mv=50.049, tree_gain=0.9994, t90_ps=123.7, t90_small_ps=139.2, overdrive_mv=4.999, overdrive_small_mv=1.243, tau_ps=11.13, window_uv=0.0589, ramp_flip_ps=-66.5, deep_flip_ps=-101.5, lag_ps=61.14, aperture_ps=-3.861, enob_model=2.796, code_error_max_model=1, block_cpu_s=446.1
model slow: pole1_ghz=25.97, pole2_ghz=25.99, pole_fit_rms=0.061, termination=1.042, threshold0_mv=-141.89, threshold1_mv=-94.579, threshold2_mv=-47.281, threshold3_mv=-5.5606e-11, threshold4_mv=47.281, threshold5_mv=94.579, threshold6_mv=141.89, lsb_mv=47.294, tree_gain=0.9995, t90_ps=132.2, t90_small_ps=140.3, overdrive_mv=4.999, overdrive_small_mv=1.243, tau_ps=5.86, window_uv=9.277e-06, ramp_flip_ps=-73.5, deep_flip_ps=-101.5, lag_ps=46.27, aperture_ps=-21.81, enob_model=3.052, code_error_max_model=1, block_cpu_s=560.8
model fast: pole1_ghz=21.98, pole2_ghz=21.99, pole_fit_rms=0.0365, termination=0.9544, threshold0_mv=-158.83, threshold1_mv=-105.89, threshold2_mv=-52.943, threshold3_mv=-1.6483e-11, threshold4_mv=52.943, threshold5_mv=105.89, threshold6_mv=158.83, lsb_mv=52.945, tree_gain=0.9993, t90_ps=119.2, t90_small_ps=144.8, overdrive_mv=5, overdrive_small_mv=1.244, tau_ps=18.34, window_uv=4.002, ramp_flip_ps=-60.5, deep_flip_ps=-93.5, lag_ps=56.83, aperture_ps=0.2888, enob_model=2.589, code_error_max_model=1, block_cpu_s=598.3
row model_agreement, not measured: 3 of 3 runs gave no value: at tt, no line 'enob_delta = number' was printed (only: pole1_ghz, pole2_ghz, pole_fit_rms, termination, threshold0_mv, threshold1_mv, threshold2_mv, threshold3_mv and 18 more); see build/model/sim/spec/model/tt/command.log
Not a sign-off. Schematic of term, tree_l1, ladder, bias, clkbuf and 1 more; runs in build/model/sim/spec
```

## 3 Figures of every run

| Bench | Run | Figure | Value |
|---|---|---|---|

## 4 Model records

Every figure below comes from the real-number model (model/hubcat_model.sv under Verilator), whose parameters come from the block runs of the model bench at the same corner, on the extracted slice. signoff's line for each corner in section 2 lists the parameters. doc/model_enob.png plots both tables and is written by the same run.

### ENOB against input frequency

The table gives the model's ENOB over 4096 coherent samples at -1 dBFS at each corner.

| Cycles | Frequency (MHz) | tt | slow | fast |
|---|---|---|---|---|
| 101 | 49.32 | 2.982 | 3.023 | 2.835 |
| 205 | 100.10 | 2.981 | 3.023 | 2.833 |
| 307 | 149.90 | 2.979 | 3.023 | 2.831 |
| 409 | 199.71 | 2.976 | 3.023 | 2.827 |
| 511 | 249.51 | 2.973 | 3.023 | 2.822 |
| 613 | 299.32 | 2.970 | 3.023 | 2.815 |
| 717 | 350.10 | 2.964 | 3.023 | 2.806 |
| 819 | 399.90 | 2.958 | 3.022 | 2.798 |
| 921 | 449.71 | 2.951 | 3.022 | 2.787 |
| 1023 | 499.51 | 2.942 | 3.021 | 2.776 |
| 1125 | 549.32 | 2.934 | 3.020 | 2.764 |
| 1229 | 600.10 | 2.923 | 3.019 | 2.750 |
| 1331 | 649.90 | 2.909 | 3.017 | 2.733 |
| 1433 | 699.71 | 2.895 | 3.014 | 2.717 |
| 1535 | 749.51 | 2.880 | 3.012 | 2.697 |
| 1637 | 799.32 | 2.863 | 3.009 | 2.678 |
| 1741 | 850.10 | 2.844 | 3.005 | 2.656 |
| 1843 | 899.90 | 2.822 | 3.001 | 2.635 |
| 1945 | 949.71 | 2.800 | 2.995 | 2.611 |
| 2047 | 999.51 | 2.775 | 2.989 | 2.586 |

### ENOB against input level

The table gives the model's ENOB over 4096 coherent samples at 1983 cycles (968.26 MHz) at each corner.

| Level (dBFS) | tt | slow | fast |
|---|---|---|---|
| -30 | 0.756 | 0.756 | 0.756 |
| -24 | 0.756 | 0.756 | 0.756 |
| -18 | 0.756 | 0.756 | 0.756 |
| -12 | 0.756 | 0.600 | 0.756 |
| -9 | 1.611 | 1.777 | 1.483 |
| -6 | 1.952 | 1.790 | 1.964 |
| -3 | 2.580 | 2.579 | 2.522 |
| -2 | 2.539 | 2.620 | 2.582 |
| -1 | 2.792 | 2.994 | 2.602 |
| 0 | 3.023 | 2.938 | 2.986 |
