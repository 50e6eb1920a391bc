# model run of 2026-12-22

Made by `make model` on commit 9bed259-dirty by benches/record.py. The slice instances are its extraction (make extract) and every other block is its schematic.

## 1 Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model ENOB against transistor ENOB at 968.75 MHz | at most 0.2 |  | bit |  |  |  | not measured |

## 2 Verdicts printed by signoff

```
model tt: pole1_ghz=23.45, pole2_ghz=23.46, pole_fit_rms=0.0499, termination=1, threshold0_mv=-150.15, threshold1_mv=-100.09, threshold2_mv=-50.04, threshold3_mv=-1.7526e-10, threshold4_mv=50.04, threshold5_mv=100.09, threshold6_mv=150.15, lsb_mv=50.049, tree_gain=0.9994, t90_ps=123.7, t90_small_ps=139.2, overdrive_mv=4.999, overdrive_small_mv=1.243, tau_ps=11.13, window_uv=0.0589, ramp_flip_ps=-66.5, aperture_ps=-52.94, enob_model=3.052, code_error_max_model=1, block_cpu_s=227
model slow: pole1_ghz=25.97, pole2_ghz=25.99, pole_fit_rms=0.061, termination=1.042, threshold0_mv=-141.89, threshold1_mv=-94.579, threshold2_mv=-47.281, threshold3_mv=-5.5606e-11, threshold4_mv=47.281, threshold5_mv=94.579, threshold6_mv=141.89, lsb_mv=47.294, tree_gain=0.9995, t90_ps=132.2, t90_small_ps=140.3, overdrive_mv=4.999, overdrive_small_mv=1.243, tau_ps=5.86, window_uv=9.277e-06, ramp_flip_ps=-73.5, aperture_ps=-61.25, enob_model=3.031, code_error_max_model=1, block_cpu_s=276
model fast: pole1_ghz=21.98, pole2_ghz=21.99, pole_fit_rms=0.0365, termination=0.9544, threshold0_mv=-158.83, threshold1_mv=-105.89, threshold2_mv=-52.943, threshold3_mv=-1.6483e-11, threshold4_mv=52.943, threshold5_mv=105.89, threshold6_mv=158.83, lsb_mv=52.945, tree_gain=0.9993, t90_ps=119.2, t90_small_ps=144.8, overdrive_mv=5, overdrive_small_mv=1.244, tau_ps=18.34, window_uv=4.002, ramp_flip_ps=-60.5, aperture_ps=-46.03, enob_model=2.873, code_error_max_model=1, block_cpu_s=342.6
row model_agreement, not measured: 3 of 3 runs gave no value: at tt, no line 'enob_delta = number' was printed (only: pole1_ghz, pole2_ghz, pole_fit_rms, termination, threshold0_mv, threshold1_mv, threshold2_mv, threshold3_mv and 16 more); see build/model/sim/spec/model/tt/command.log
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
| 101 | 49.32 | 2.981 | 3.023 | 2.837 |
| 205 | 100.10 | 2.982 | 3.023 | 2.835 |
| 307 | 149.90 | 2.982 | 3.023 | 2.835 |
| 409 | 199.71 | 2.981 | 3.023 | 2.836 |
| 511 | 249.51 | 2.982 | 3.023 | 2.835 |
| 613 | 299.32 | 2.981 | 3.023 | 2.835 |
| 717 | 350.10 | 2.981 | 3.023 | 2.835 |
| 819 | 399.90 | 2.981 | 3.023 | 2.835 |
| 921 | 449.71 | 2.981 | 3.023 | 2.834 |
| 1023 | 499.51 | 2.981 | 3.023 | 2.834 |
| 1125 | 549.32 | 2.981 | 3.023 | 2.833 |
| 1229 | 600.10 | 2.980 | 3.023 | 2.833 |
| 1331 | 649.90 | 2.981 | 3.023 | 2.832 |
| 1433 | 699.71 | 2.980 | 3.023 | 2.833 |
| 1535 | 749.51 | 2.980 | 3.023 | 2.832 |
| 1637 | 799.32 | 2.980 | 3.023 | 2.831 |
| 1741 | 850.10 | 2.980 | 3.023 | 2.831 |
| 1843 | 899.90 | 2.979 | 3.023 | 2.829 |
| 1945 | 949.71 | 2.979 | 3.023 | 2.829 |
| 2047 | 999.51 | 2.978 | 3.023 | 2.828 |

### ENOB against input level

The table gives the model's ENOB over 4096 coherent samples at 1983 cycles (968.26 MHz) at each corner.

| Level (dBFS) | tt | slow | fast |
|---|---|---|---|
| -30 | 0.756 | 0.756 | 0.756 |
| -24 | 0.756 | 0.756 | 0.756 |
| -18 | 0.756 | 0.756 | 0.756 |
| -12 | 0.607 | 0.779 | 0.756 |
| -9 | 1.759 | 1.843 | 1.638 |
| -6 | 1.917 | 1.908 | 1.947 |
| -3 | 2.585 | 2.544 | 2.586 |
| -2 | 2.584 | 2.779 | 2.484 |
| -1 | 2.979 | 3.023 | 2.829 |
| 0 | 2.954 | 2.849 | 3.021 |
