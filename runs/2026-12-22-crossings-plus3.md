# crossings-plus3 run of 2026-12-22

Made by the two +3 dBFS cases of make crossings alone (`make build/cross/plus3_slow_cold.log
build/cross/plus3_fast_cold.log`, then `python3 benches/record.py build/cross crossings-plus3`),
on commit b51a54d with the stress bench on KLU and xtrtol = 7 (committed next), from the schematic.
They complete the crossing record of the same date, whose run stopped before these cases.

## 1 Runs

The table lists every run of every case, with the settings of its deck.

| Case | Bench | Settings | Worked |
|---|---|---|---|
| plus3_fast_cold | stress | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, cmpin 0.125, level_dbfs 3.0 | yes |
| plus3_fast_cold | stress | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, level_dbfs 3.0 | yes |
| plus3_slow_cold | stress | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08, cmpin 0.125, level_dbfs 3.0 | yes |
| plus3_slow_cold | stress | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08, level_dbfs 3.0 | yes |

## 2 Rows of each case

### plus3_fast_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 | 1.4537 | V | fast level_dbfs=3.0 temp=-40.0 vdd=3.465 | 1.4537 | 1.4537 | met on the schematic |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 | 0.4136 | V | fast level_dbfs=3.0 temp=-40.0 vdd=3.465 | 0.4136 | 0.4136 | missed on the schematic |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.6009 | V | fast cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.465 | 0.6009 | 0.6009 | met on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.6009 | V | fast cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.465 | 0.6009 | 0.6009 | met on the schematic |

```
stress fast level_dbfs=3.0 temp=-40.0 vdd=3.465: npn_count=1125, vce_max_v=1.4537, vce_max_on_v=1.4537, sink_vce_min_v=0.6009, vbc_max_v=0.4136
stress fast cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.465: npn_count=1125, vce_max_v=1.4539, vce_max_on_v=1.4539, sink_vce_min_v=0.6009, vbc_max_v=0.4137
row vce_stress, met on the schematic: 1.4537 V (at most 1.5) at fast level_dbfs=3.0 temp=-40.0 vdd=3.465
row vbc_clock, missed on the schematic: 0.4136 V (at most 0.4) at fast level_dbfs=3.0 temp=-40.0 vdd=3.465
row sink_vce, met on the schematic: 0.6009 V (at least 0.3) at fast cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.465
row sink_vce_cold, met on the schematic: 0.6009 V (at least 0.25) at fast cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.465
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 4 more; runs in build/cross/plus3_fast_cold/spec
```

### plus3_slow_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 | 1.4425 | V | slow level_dbfs=3.0 temp=-40.0 vdd=3.135 | 1.4425 | 1.4425 | met on the schematic |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 | 0.3915 | V | slow level_dbfs=3.0 temp=-40.0 vdd=3.135 | 0.3915 | 0.3915 | met on the schematic |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.2352 | V | slow cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.135 | 0.2352 | 0.2352 | missed on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.2352 | V | slow cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.135 | 0.2352 | 0.2352 | missed on the schematic |

```
stress slow level_dbfs=3.0 temp=-40.0 vdd=3.135: npn_count=1125, vce_max_v=1.4425, vce_max_on_v=1.4425, sink_vce_min_v=0.2352, vbc_max_v=0.3915
stress slow cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.135: npn_count=1125, vce_max_v=1.4423, vce_max_on_v=1.4423, sink_vce_min_v=0.2352, vbc_max_v=0.3855
row vce_stress, met on the schematic: 1.4425 V (at most 1.5) at slow level_dbfs=3.0 temp=-40.0 vdd=3.135
row vbc_clock, met on the schematic: 0.3915 V (at most 0.4) at slow level_dbfs=3.0 temp=-40.0 vdd=3.135
row sink_vce, missed on the schematic: 0.2352 V (at least 0.3) at slow cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.135
row sink_vce_cold, missed on the schematic: 0.2352 V (at least 0.25) at slow cmpin=0.125 level_dbfs=3.0 temp=-40.0 vdd=3.135
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 4 more; runs in build/cross/plus3_slow_cold/spec
```

## 3 Figures of every run

| Case | Bench | Figure | Value |
|---|---|---|---|
| plus3_fast_cold | stress | note | gmin stepping |
| plus3_fast_cold | stress | note | failed |
| plus3_fast_cold | stress | note | gmin stepping |
| plus3_fast_cold | stress | note | gmin stepping |
| plus3_fast_cold | stress | npn_count | 1125 |
| plus3_fast_cold | stress | vce_max_v | 1.4539 |
| plus3_fast_cold | stress | vce_max_on_v | 1.4539 |
| plus3_fast_cold | stress | sink_vce_min_v | 0.6009 |
| plus3_fast_cold | stress | vbc_max_v | 0.4137 |
| plus3_fast_cold | stress | note | gmin stepping |
| plus3_fast_cold | stress | note | failed |
| plus3_fast_cold | stress | note | gmin stepping |
| plus3_fast_cold | stress | note | gmin stepping |
| plus3_fast_cold | stress | npn_count | 1125 |
| plus3_fast_cold | stress | vce_max_v | 1.4537 |
| plus3_fast_cold | stress | vce_max_on_v | 1.4537 |
| plus3_fast_cold | stress | sink_vce_min_v | 0.6009 |
| plus3_fast_cold | stress | vbc_max_v | 0.4136 |
| plus3_slow_cold | stress | note | gmin stepping |
| plus3_slow_cold | stress | note | gmin stepping |
| plus3_slow_cold | stress | npn_count | 1125 |
| plus3_slow_cold | stress | vce_max_v | 1.4423 |
| plus3_slow_cold | stress | vce_max_on_v | 1.4423 |
| plus3_slow_cold | stress | sink_vce_min_v | 0.2352 |
| plus3_slow_cold | stress | vbc_max_v | 0.3855 |
| plus3_slow_cold | stress | note | gmin stepping |
| plus3_slow_cold | stress | note | gmin stepping |
| plus3_slow_cold | stress | npn_count | 1125 |
| plus3_slow_cold | stress | vce_max_v | 1.4425 |
| plus3_slow_cold | stress | vce_max_on_v | 1.4425 |
| plus3_slow_cold | stress | sink_vce_min_v | 0.2352 |
| plus3_slow_cold | stress | vbc_max_v | 0.3915 |
