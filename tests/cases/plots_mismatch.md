# mismatch run of 2026-12-22

Made by `make mismatch` on commit 0123abc, from the schematic, by benches/record.py.

## 3 Figures of every run

| Bench | Run | Figure | Value |
|---|---|---|---|
| thresholds | tt | threshold0_mv | -150 |
| thresholds | tt | threshold1_mv | -100 |
| thresholds | tt | threshold2_mv | -50 |
| thresholds | tt | threshold3_mv | 0 |
| thresholds | tt | threshold4_mv | 50 |
| thresholds | tt | threshold5_mv | 100 |
| thresholds | tt | threshold6_mv | 150 |
| thresholds | tt_sample_1 | threshold0_mv | -150 |
| thresholds | tt_sample_1 | threshold1_mv | -100 |
| thresholds | tt_sample_1 | threshold2_mv | -50 |
| thresholds | tt_sample_1 | threshold3_mv | 0 |
| thresholds | tt_sample_1 | threshold4_mv | 50 |
| thresholds | tt_sample_1 | threshold5_mv | 100 |
| thresholds | tt_sample_1 | threshold6_mv | 160 |
| thresholds | fast_sample_2 | threshold0_mv | -140 |
| thresholds | fast_sample_2 | threshold1_mv | -100 |
| thresholds | fast_sample_2 | threshold2_mv | -50 |
| thresholds | fast_sample_2 | threshold3_mv | 0 |
| thresholds | fast_sample_2 | threshold4_mv | 50 |
| thresholds | fast_sample_2 | threshold5_mv | 100 |
| thresholds | fast_sample_2 | threshold6_mv | 150 |
| thresholds | fast_sample_2 | lsb_mv | 48.6 |
