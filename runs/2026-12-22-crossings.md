# crossings run of 2026-12-22

Made by `make crossings` on commit 746b704-dirty, from the schematic, by benches/record.py.

## 1 Runs

The table lists every run of every case, with the settings of its deck.

| Case | Bench | Settings | Worked |
|---|---|---|---|
| fast_cold | bias | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_cold | e2c | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_cold | headroom | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_cold | preamp | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_cold | regen | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_cold | stress | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, cmpin 0.125 | yes |
| fast_cold | stress | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_cold | thresholds | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_cold | tree | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_hot_low | bias | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_hot_low | e2c | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_hot_low | headroom | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_hot_low | preamp | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | no |
| fast_hot_low | regen | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_hot_low | stress | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, cmpin 0.125 | no |
| fast_hot_low | stress | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_hot_low | thresholds | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| fast_hot_low | tree | ff, 3.135 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32 | yes |
| iref_zero_cold | headroom | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, iref_current 0.0 | yes |
| iref_zero_cold | stress | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, cmpin 0.125, iref_current 0.0 | yes |
| iref_zero_cold | stress | ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, iref_current 0.0 | no |
| iref_zero_hot | bias | ff, 3.465 V, 85 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, iref_current 0.0 | no |
| res_bcs_hbt_wcs | bias | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32 | yes |
| res_bcs_hbt_wcs | e2c | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32 | yes |
| res_bcs_hbt_wcs | headroom | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32 | no |
| res_bcs_hbt_wcs | preamp | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32 | yes |
| res_bcs_hbt_wcs | regen | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32 | yes |
| res_bcs_hbt_wcs | stress | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32, cmpin 0.125 | yes |
| res_bcs_hbt_wcs | stress | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32 | yes |
| res_bcs_hbt_wcs | thresholds | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32 | yes |
| res_bcs_hbt_wcs | tree | ss, 3.465 V, -40 C, res bcs, cap bcs, hbt wcs, vdd_logic 1.32 | yes |
| res_wcs_hbt_bcs | bias | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08 | yes |
| res_wcs_hbt_bcs | e2c | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08 | yes |
| res_wcs_hbt_bcs | headroom | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08 | yes |
| res_wcs_hbt_bcs | preamp | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08 | yes |
| res_wcs_hbt_bcs | regen | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08 | yes |
| res_wcs_hbt_bcs | stress | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08, cmpin 0.125 | yes |
| res_wcs_hbt_bcs | stress | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08 | yes |
| res_wcs_hbt_bcs | thresholds | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08 | no |
| res_wcs_hbt_bcs | tree | ff, 3.135 V, 85 C, res wcs, cap wcs, hbt bcs, vdd_logic 1.08 | yes |
| slow_cold | bias | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_cold | e2c | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_cold | headroom | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_cold | preamp | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_cold | regen | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_cold | stress | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08, cmpin 0.125 | yes |
| slow_cold | stress | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_cold | thresholds | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_cold | tree | ss, 3.135 V, -40 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_hot | bias | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_hot | e2c | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_hot | headroom | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_hot | preamp | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_hot | regen | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_hot | stress | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08, cmpin 0.125 | yes |
| slow_hot | stress | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_hot | thresholds | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |
| slow_hot | tree | ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs, vdd_logic 1.08 | yes |

## 2 Rows of each case

### fast_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 41.235 | GHz | fast temp=-40.0 vdd=3.465 | 41.235 | 41.235 | met on the schematic |
| tree HD3 at 1 GHz and full scale | at most -38 | -71.4 | dBc | fast temp=-40.0 vdd=3.465 | -71.4 | -71.4 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 34.4 | ps | fast temp=-40.0 vdd=3.465 | 34.4 | 34.4 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 | 1.4296 | V | fast temp=-40.0 vdd=3.465 | 1.4296 | 1.4296 | met on the schematic |
| phase margin of the Cherry Hooper feedback loop | at least 45 | 122.5 | deg | fast temp=-40.0 vdd=3.465 | 122.5 | 122.5 | met on the schematic |
| tree_bw_stretch | at least 15 | 41.235 | GHz | fast temp=-40.0 vdd=3.465 | 41.235 | 41.235 | met on the schematic (stretch) |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 | 0.3991 | V | fast temp=-40.0 vdd=3.465 | 0.3991 | 0.3991 | met on the schematic |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.6021 | V | fast cmpin=0.125 temp=-40.0 vdd=3.465 | 0.6021 | 0.6021 | met on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.6021 | V | fast cmpin=0.125 temp=-40.0 vdd=3.465 | 0.6021 | 0.6021 | met on the schematic |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 | 52.967 | mV | fast temp=-40.0 vdd=3.465 | 52.967 | 52.967 | met on the schematic |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 | 1.0381 | ratio | fast temp=-40.0 vdd=3.465 | 1.0381 | 1.0381 | met on the schematic |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.95802 | ratio | fast temp=-40.0 vdd=3.465 | 0.95802 | 0.95802 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.068095 | ratio | fast temp=-40.0 vdd=3.465 | 0.068095 | 0.068095 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 112.69 | ps | fast temp=-40.0 vdd=3.465 | 112.69 | 112.69 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.32 | V | fast temp=-40.0 vdd=3.465 | 1.32 | 1.32 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 82.712 | deg | fast temp=-40.0 vdd=3.465 | 82.712 | 82.712 | met on the schematic |

```
tree fast temp=-40.0 vdd=3.465: f3db=4.1235e+10, bw_ghz=41.235, gain_db=-6.4744, hd3_dbc=-71.4
regen fast temp=-40.0 vdd=3.465: inp0=1.6526, inn0=1.8168, refp0=1.4434, refn0=1.6023, inp3=1.7372, inn3=1.7322, overdrive_mv=5.302, overdrive_centre_mv=5.009, t90_ps=34.4, t90_centre_ps=30.1
stress fast temp=-40.0 vdd=3.465: npn_count=1125, vce_max_v=1.4296, vce_max_on_v=1.4296, sink_vce_min_v=0.6021, vbc_max_v=0.3991
preamp fast temp=-40.0 vdd=3.465: f3db=1.5726e+10, gain_db=18.127, bw_ghz=15.726, pm_deg=122.5
stress fast cmpin=0.125 temp=-40.0 vdd=3.465: npn_count=1125, vce_max_v=1.4297, vce_max_on_v=1.4297, sink_vce_min_v=0.6021, vbc_max_v=0.3991
thresholds fast temp=-40.0 vdd=3.465: threshold0_mv=-158.89, threshold1_mv=-105.95, threshold2_mv=-52.973, threshold3_mv=0, threshold4_mv=52.973, threshold5_mv=105.95, threshold6_mv=158.89, lsb_mv=52.967, offset_mv=0, error_lsb=0.0003, op_stepping=6
headroom fast temp=-40.0 vdd=3.465: vbq_v=0.89313, vbs_v=0.8939, vcc_ma=84.131, tail_vce_v=0.74899, tail_ratio=1.0381
e2c fast temp=-40.0 vdd=3.465: t_lane1=3.7933e-09..3.7951e-09, t_lane2=4.7933e-09..4.7951e-09, t_lane3=5.7933e-09..5.7951e-09, vddl=1.32, vhigh=1.2646, vlow=0.089885, t_in_rise=3.7944e-09, t_in_fall=3.2944e-09, t_even_rise=3.8756e-09, t_even_fall=3.4071e-09, t_odd_rise=3.3756e-09, t_odd_fall=3.9071e-09, t_even_rise2=4.8756e-09, s_max=0.30026, s_min=-0.29992, i_clk=0.0075883, i_vcc=0.0011001, i_vdd=0.0016663, t_s20=3.2685e-09, t_s80=3.2887e-09, peak=0.68815..1.32, voh_frac=0.95802, vol_frac=0.068095, delay_ps=112.69, lv_vmax_v=1.32, lane_duty=0.5315, spine_pp_v=0.60018, spine_edge_ps=20.235, clkbuf_ma=7.5883, e2c_vcc_ma=0.55005 and 7 more
bias fast temp=-40.0 vdd=3.465: fcross=7.5542e+07..1.1639e+08, pm=82.712..85.301, vbq_v=0.89312, vbs_v=0.89318, iref_ratio=0.99952, pm_deg=82.712
row tree_bw, met on the schematic: 41.2346 GHz (at least 8) at fast temp=-40.0 vdd=3.465
row tree_hd3, met on the schematic: -71.4 dBc (at most -38) at fast temp=-40.0 vdd=3.465
row regeneration, met on the schematic: 34.4 ps (at most 150) at fast temp=-40.0 vdd=3.465
row vce_stress, met on the schematic: 1.4296 V (at most 1.5) at fast temp=-40.0 vdd=3.465
row preamp_stability, met on the schematic: 122.5 deg (at least 45) at fast temp=-40.0 vdd=3.465
row tree_bw_stretch, met on the schematic: 41.2346 GHz (at least 15) at fast temp=-40.0 vdd=3.465
row vbc_clock, met on the schematic: 0.3991 V (at most 0.4) at fast temp=-40.0 vdd=3.465
row sink_vce, met on the schematic: 0.6021 V (at least 0.3) at fast cmpin=0.125 temp=-40.0 vdd=3.465
row sink_vce_cold, met on the schematic: 0.6021 V (at least 0.25) at fast cmpin=0.125 temp=-40.0 vdd=3.465
row threshold_lsb, met on the schematic: 52.967 mV (at least 40, at most 60) at fast temp=-40.0 vdd=3.465
row tail_current, met on the schematic: 1.03811 ratio (at least 0.9, at most 1.1) at fast temp=-40.0 vdd=3.465
row e2c_high, met on the schematic: 0.958022 ratio (at least 0.9) at fast temp=-40.0 vdd=3.465
row e2c_low, met on the schematic: 0.0680951 ratio (at most 0.1) at fast temp=-40.0 vdd=3.465
row e2c_delay, missed on the schematic: 112.687 ps (at most 100) at fast temp=-40.0 vdd=3.465
row lv_voltage, met on the schematic: 1.32 V (at most 1.39) at fast temp=-40.0 vdd=3.465
row bias_stability, met on the schematic: 82.7121 deg (at least 45) at fast temp=-40.0 vdd=3.465
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 5 more; runs in build/cross/fast_cold/spec
```

### fast_hot_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 28.716 | GHz | fast temp=85.0 vdd=3.135 | 28.716 | 28.716 | met on the schematic |
| tree HD3 at 1 GHz and full scale | at most -38 | -76.64 | dBc | fast temp=85.0 vdd=3.135 | -76.64 | -76.64 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 40.3 | ps | fast temp=85.0 vdd=3.135 | 40.3 | 40.3 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 | 1.2485 | V | fast temp=85.0 vdd=3.135 | 1.2485 | 1.2485 | met on the schematic |
| phase margin of the Cherry Hooper feedback loop | at least 45 |  | deg |  |  |  | not measured |
| tree_bw_stretch | at least 15 | 28.716 | GHz | fast temp=85.0 vdd=3.135 | 28.716 | 28.716 | met on the schematic (stretch) |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 | 0.3352 | V | fast temp=85.0 vdd=3.135 | 0.3352 | 0.3352 | met on the schematic |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 |  | V |  |  |  | not measured |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 |  | V |  |  |  | not measured |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 | 47.906 | mV | fast temp=85.0 vdd=3.135 | 47.906 | 47.906 | met on the schematic |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 | 1.0575 | ratio | fast temp=85.0 vdd=3.135 | 1.0575 | 1.0575 | met on the schematic |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.95375 | ratio | fast temp=85.0 vdd=3.135 | 0.95375 | 0.95375 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.082081 | ratio | fast temp=85.0 vdd=3.135 | 0.082081 | 0.082081 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 132.31 | ps | fast temp=85.0 vdd=3.135 | 132.31 | 132.31 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.32 | V | fast temp=85.0 vdd=3.135 | 1.32 | 1.32 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 81.554 | deg | fast temp=85.0 vdd=3.135 | 81.554 | 81.554 | met on the schematic |

```
tree fast temp=85.0 vdd=3.135: f3db=2.8716e+10, bw_ghz=28.716, gain_db=-6.4311, hd3_dbc=-76.64
regen fast temp=85.0 vdd=3.135: inp0=1.4538, inn0=1.6028, refp0=1.3052, refn0=1.4489, inp3=1.5308, inn3=1.5258, overdrive_mv=5.244, overdrive_centre_mv=5.008, t90_ps=40.3, t90_centre_ps=38.7
stress fast temp=85.0 vdd=3.135: npn_count=1125, vce_max_v=1.2485, vce_max_on_v=1.2485, sink_vce_min_v=0.5686, vbc_max_v=0.3352
preamp fast temp=85.0 vdd=3.135: the post of bench preamp exited with 1: error: preamp: the loop gain is below 1 at the lowest frequency; see build/cross/fast_hot_low/spec/preamp/fast_temp_85.0_vdd_3.135/post.log
stress fast cmpin=0.125 temp=85.0 vdd=3.135: ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/cross/fast_hot_low/spec/stress/fast_cmpin_0.125_temp_85.0_vdd_3.135/run.log
thresholds fast temp=85.0 vdd=3.135: threshold0_mv=-143.72, threshold1_mv=-95.807, threshold2_mv=-47.9, threshold3_mv=0, threshold4_mv=47.9, threshold5_mv=95.807, threshold6_mv=143.72, lsb_mv=47.906, offset_mv=0, error_lsb=0.0001, op_stepping=2
headroom fast temp=85.0 vdd=3.135: vbq_v=0.76867, vbs_v=0.77181, vcc_ma=84.584, tail_vce_v=0.76115, tail_ratio=1.0575
e2c fast temp=85.0 vdd=3.135: t_lane1=3.2975e-09..3.7966e-09, t_lane2=4.2975e-09..4.7966e-09, t_lane3=5.2975e-09..5.7966e-09, vddl=1.32, vhigh=1.2589, vlow=0.10835, t_in_rise=3.2975e-09, t_in_fall=3.7975e-09, t_even_rise=3.3873e-09, t_even_fall=3.9298e-09, t_odd_rise=3.8873e-09, t_odd_fall=3.4298e-09, t_even_rise2=4.3873e-09, s_max=0.27078, s_min=-0.27075, i_clk=0.0071809, i_vcc=0.0010307, i_vdd=0.0015936, t_s20=3.2704e-09, t_s80=3.2958e-09, peak=0.73322..1.32, voh_frac=0.95375, vol_frac=0.082081, delay_ps=132.31, lv_vmax_v=1.32, lane_duty=0.54246, spine_pp_v=0.54152, spine_edge_ps=25.32, clkbuf_ma=7.1809, e2c_vcc_ma=0.51535 and 7 more
bias fast temp=85.0 vdd=3.135: fcross=5.9565e+07..9.1596e+07, pm=81.554..84.553, vbq_v=0.76865, vbs_v=0.76889, iref_ratio=0.99979, pm_deg=81.554
row tree_bw, met on the schematic: 28.7156 GHz (at least 8) at fast temp=85.0 vdd=3.135
row tree_hd3, met on the schematic: -76.64 dBc (at most -38) at fast temp=85.0 vdd=3.135
row regeneration, met on the schematic: 40.3 ps (at most 150) at fast temp=85.0 vdd=3.135
row vce_stress, met on the schematic: 1.2485 V (at most 1.5) at fast temp=85.0 vdd=3.135
row preamp_stability, not measured: 1 of 1 runs gave no value: at fast temp=85.0 vdd=3.135, the post of bench preamp exited with 1: error: preamp: the loop gain is below 1 at the lowest frequency; see build/cross/fast_hot_low/spec/preamp/fast_temp_85.0_vdd_3.135/post.log
row tree_bw_stretch, met on the schematic: 28.7156 GHz (at least 15) at fast temp=85.0 vdd=3.135
row vbc_clock, met on the schematic: 0.3352 V (at most 0.4) at fast temp=85.0 vdd=3.135
row sink_vce, not measured: 1 of 1 runs gave no value: at fast cmpin=0.125 temp=85.0 vdd=3.135, ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/cross/fast_hot_low/spec/stress/fast_cmpin_0.125_temp_85.0_vdd_3.135/run.log
row sink_vce_cold, not measured: 1 of 1 runs gave no value: at fast cmpin=0.125 temp=85.0 vdd=3.135, ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/cross/fast_hot_low/spec/stress/fast_cmpin_0.125_temp_85.0_vdd_3.135/run.log
row threshold_lsb, met on the schematic: 47.906 mV (at least 40, at most 60) at fast temp=85.0 vdd=3.135
row tail_current, met on the schematic: 1.0575 ratio (at least 0.9, at most 1.1) at fast temp=85.0 vdd=3.135
row e2c_high, met on the schematic: 0.953749 ratio (at least 0.9) at fast temp=85.0 vdd=3.135
row e2c_low, met on the schematic: 0.0820812 ratio (at most 0.1) at fast temp=85.0 vdd=3.135
row e2c_delay, missed on the schematic: 132.314 ps (at most 100) at fast temp=85.0 vdd=3.135
row lv_voltage, met on the schematic: 1.32 V (at most 1.39) at fast temp=85.0 vdd=3.135
row bias_stability, met on the schematic: 81.5543 deg (at least 45) at fast temp=85.0 vdd=3.135
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 5 more; runs in build/cross/fast_hot_low/spec
```

### iref_zero_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 |  | V |  |  |  | not measured |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 |  | V |  |  |  | not measured |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 1.0077 | V | fast cmpin=0.125 iref_current=0.0 temp=-40.0 vdd=3.465 | 1.0077 | 1.0077 | met on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 1.0077 | V | fast cmpin=0.125 iref_current=0.0 temp=-40.0 vdd=3.465 | 1.0077 | 1.0077 | met on the schematic |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 |  | ratio |  |  |  | not measured |

```
stress fast iref_current=0.0 temp=-40.0 vdd=3.465: ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/cross/iref_zero_cold/spec/stress/fast_iref_current_0.0_temp_-40.0_vdd_3.465/run.log
stress fast cmpin=0.125 iref_current=0.0 temp=-40.0 vdd=3.465: npn_count=1125, vce_max_v=3.1705, vce_max_on_v=1.3455, sink_vce_min_v=1.0077, vbc_max_v=0.5277
headroom fast iref_current=0.0 temp=-40.0 vdd=3.465: vbq_v=8.9289e-06, vbs_v=3.9184e-06, vcc_ma=11.307, tail_vce_v=1.9307
row vce_stress, not measured: 1 of 1 runs gave no value: at fast iref_current=0.0 temp=-40.0 vdd=3.465, ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/cross/iref_zero_cold/spec/stress/fast_iref_current_0.0_temp_-40.0_vdd_3.465/run.log
row vbc_clock, not measured: 1 of 1 runs gave no value: at fast iref_current=0.0 temp=-40.0 vdd=3.465, ngspice had not finished after 15 minutes (patience = 3 triples every time-out); see build/cross/iref_zero_cold/spec/stress/fast_iref_current_0.0_temp_-40.0_vdd_3.465/run.log
row sink_vce, met on the schematic: 1.0077 V (at least 0.3) at fast cmpin=0.125 iref_current=0.0 temp=-40.0 vdd=3.465
row sink_vce_cold, met on the schematic: 1.0077 V (at least 0.25) at fast cmpin=0.125 iref_current=0.0 temp=-40.0 vdd=3.465
row tail_current, not measured: 1 of 1 runs gave no value: at fast iref_current=0.0 temp=-40.0 vdd=3.465, no line 'tail_ratio = number' was printed (only: vbq_v, vbs_v, vcc_ma, tail_vce_v); see build/cross/iref_zero_cold/spec/headroom/fast_iref_current_0.0_temp_-40.0_vdd_3.465/run.log
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 4 more; runs in build/cross/iref_zero_cold/spec
```

### iref_zero_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 |  | deg |  |  |  | not measured |

```
bias fast iref_current=0.0 temp=85.0 vdd=3.465: the measure fcross found nothing, and other figures rest on it; see build/cross/iref_zero_hot/spec/bias/fast_iref_current_0.0_temp_85.0_vdd_3.465/run.log
row bias_stability, not measured: 1 of 1 runs gave no value: at fast iref_current=0.0 temp=85.0 vdd=3.465, the measure fcross found nothing, and other figures rest on it; see build/cross/iref_zero_hot/spec/bias/fast_iref_current_0.0_temp_85.0_vdd_3.465/run.log
Not a sign-off. Schematic of bias; runs in build/cross/iref_zero_hot/spec
```

### res_bcs_hbt_wcs

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 35.219 | GHz | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 35.219 | 35.219 | met on the schematic |
| tree HD3 at 1 GHz and full scale | at most -38 | -66.12 | dBc | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | -66.12 | -66.12 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 42.8 | ps | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 42.8 | 42.8 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 | 1.4195 | V | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 1.4195 | 1.4195 | met on the schematic |
| phase margin of the Cherry Hooper feedback loop | at least 45 | 139.6 | deg | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 139.6 | 139.6 | met on the schematic |
| tree_bw_stretch | at least 15 | 35.219 | GHz | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 35.219 | 35.219 | met on the schematic (stretch) |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 | 0.4117 | V | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 0.4117 | 0.4117 | missed on the schematic |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.5784 | V | res_bcs_hbt_wcs cmpin=0.125 temp=-40.0 vdd=3.465 | 0.5784 | 0.5784 | met on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.5784 | V | res_bcs_hbt_wcs cmpin=0.125 temp=-40.0 vdd=3.465 | 0.5784 | 0.5784 | met on the schematic |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 | 52.939 | mV | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 52.939 | 52.939 | met on the schematic |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 |  | ratio |  |  |  | not measured |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.95265 | ratio | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 0.95265 | 0.95265 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.052882 | ratio | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 0.052882 | 0.052882 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 116.15 | ps | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 116.15 | 116.15 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.32 | V | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 1.32 | 1.32 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 82.885 | deg | res_bcs_hbt_wcs temp=-40.0 vdd=3.465 | 82.885 | 82.885 | met on the schematic |

```
tree res_bcs_hbt_wcs temp=-40.0 vdd=3.465: f3db=3.522e+10, bw_ghz=35.219, gain_db=-6.4759, hd3_dbc=-66.12
regen res_bcs_hbt_wcs temp=-40.0 vdd=3.465: inp0=1.6402, inn0=1.8043, refp0=1.4428, refn0=1.6017, inp3=1.7248, inn3=1.7197, overdrive_mv=5.282, overdrive_centre_mv=5.008, t90_ps=42.8, t90_centre_ps=34.8
stress res_bcs_hbt_wcs temp=-40.0 vdd=3.465: npn_count=1125, vce_max_v=1.4195, vce_max_on_v=1.4195, sink_vce_min_v=0.5784, vbc_max_v=0.4117
preamp res_bcs_hbt_wcs temp=-40.0 vdd=3.465: f3db=1.1435e+10, gain_db=17.306, bw_ghz=11.435, pm_deg=139.6
stress res_bcs_hbt_wcs cmpin=0.125 temp=-40.0 vdd=3.465: npn_count=1125, vce_max_v=1.4194, vce_max_on_v=1.4194, sink_vce_min_v=0.5784, vbc_max_v=0.4117
thresholds res_bcs_hbt_wcs temp=-40.0 vdd=3.465: threshold0_mv=-158.82, threshold1_mv=-105.88, threshold2_mv=-52.937, threshold3_mv=0, threshold4_mv=52.937, threshold5_mv=105.88, threshold6_mv=158.82, lsb_mv=52.939, offset_mv=0, error_lsb=0.0001, op_stepping=6
headroom res_bcs_hbt_wcs temp=-40.0 vdd=3.465: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/cross/res_bcs_hbt_wcs/spec/headroom/res_bcs_hbt_wcs_temp_-40.0_vdd_3.465/run.log
e2c res_bcs_hbt_wcs temp=-40.0 vdd=3.465: t_lane1=3.3016e-09..3.8011e-09, t_lane2=4.3016e-09..4.8011e-09, t_lane3=5.3016e-09..5.8011e-09, vddl=1.32, vhigh=1.2575, vlow=0.069805, t_in_rise=3.8011e-09, t_in_fall=3.3011e-09, t_even_rise=3.8961e-09, t_even_fall=3.4172e-09, t_odd_rise=3.3961e-09, t_odd_fall=3.9172e-09, t_even_rise2=4.8961e-09, s_max=0.28501, s_min=-0.28483, i_clk=0.0072278, i_vcc=0.0010343, i_vdd=0.0014987, t_s20=3.271e-09, t_s80=3.2956e-09, peak=0.57584..1.32, voh_frac=0.95265, vol_frac=0.052882, delay_ps=116.15, lv_vmax_v=1.32, lane_duty=0.52118, spine_pp_v=0.56984, spine_edge_ps=24.679, clkbuf_ma=7.2278, e2c_vcc_ma=0.51714 and 7 more
bias res_bcs_hbt_wcs temp=-40.0 vdd=3.465: fcross=6.9976e+07..1.077e+08, pm=82.885..85.435, vbq_v=0.9054, vbs_v=0.90558, iref_ratio=0.99949, pm_deg=82.885
row tree_bw, met on the schematic: 35.2195 GHz (at least 8) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row tree_hd3, met on the schematic: -66.12 dBc (at most -38) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row regeneration, met on the schematic: 42.8 ps (at most 150) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row vce_stress, met on the schematic: 1.4195 V (at most 1.5) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row preamp_stability, met on the schematic: 139.6 deg (at least 45) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row tree_bw_stretch, met on the schematic: 35.2195 GHz (at least 15) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row vbc_clock, missed on the schematic: 0.4117 V (at most 0.4) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row sink_vce, met on the schematic: 0.5784 V (at least 0.3) at res_bcs_hbt_wcs cmpin=0.125 temp=-40.0 vdd=3.465
row sink_vce_cold, met on the schematic: 0.5784 V (at least 0.25) at res_bcs_hbt_wcs cmpin=0.125 temp=-40.0 vdd=3.465
row threshold_lsb, met on the schematic: 52.939 mV (at least 40, at most 60) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row tail_current, not measured: 1 of 1 runs gave no value: at res_bcs_hbt_wcs temp=-40.0 vdd=3.465, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/cross/res_bcs_hbt_wcs/spec/headroom/res_bcs_hbt_wcs_temp_-40.0_vdd_3.465/run.log
row e2c_high, met on the schematic: 0.952647 ratio (at least 0.9) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row e2c_low, met on the schematic: 0.0528822 ratio (at most 0.1) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row e2c_delay, missed on the schematic: 116.149 ps (at most 100) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row lv_voltage, met on the schematic: 1.32 V (at most 1.39) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
row bias_stability, met on the schematic: 82.8847 deg (at least 45) at res_bcs_hbt_wcs temp=-40.0 vdd=3.465
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 5 more; runs in build/cross/res_bcs_hbt_wcs/spec
```

### res_wcs_hbt_bcs

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 26.718 | GHz | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 26.718 | 26.718 | met on the schematic |
| tree HD3 at 1 GHz and full scale | at most -38 | -75.73 | dBc | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | -75.73 | -75.73 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 45.4 | ps | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 45.4 | 45.4 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 | 1.3192 | V | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 1.3192 | 1.3192 | met on the schematic |
| phase margin of the Cherry Hooper feedback loop | at least 45 | 137.2 | deg | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 137.2 | 137.2 | met on the schematic |
| tree_bw_stretch | at least 15 | 26.718 | GHz | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 26.718 | 26.718 | met on the schematic (stretch) |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 | 0.3835 | V | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 0.3835 | 0.3835 | met on the schematic |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.4721 | V | res_wcs_hbt_bcs cmpin=0.125 temp=85.0 vdd=3.135 | 0.4721 | 0.4721 | met on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.4721 | V | res_wcs_hbt_bcs cmpin=0.125 temp=85.0 vdd=3.135 | 0.4721 | 0.4721 | met on the schematic |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 |  | mV |  |  |  | not measured |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 | 1.0049 | ratio | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 1.0049 | 1.0049 | met on the schematic |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.93906 | ratio | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 0.93906 | 0.93906 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.083939 | ratio | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 0.083939 | 0.083939 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 115.68 | ps | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 115.68 | 115.68 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.08 | V | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 1.08 | 1.08 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 83.079 | deg | res_wcs_hbt_bcs temp=85.0 vdd=3.135 | 83.079 | 83.079 | met on the schematic |

```
tree res_wcs_hbt_bcs temp=85.0 vdd=3.135: f3db=2.6718e+10, bw_ghz=26.718, gain_db=-5.6179, hd3_dbc=-75.73
regen res_wcs_hbt_bcs temp=85.0 vdd=3.135: inp0=1.4543, inn0=1.6016, refp0=1.3053, refn0=1.4473, inp3=1.5305, inn3=1.5254, overdrive_mv=5.245, overdrive_centre_mv=5.008, t90_ps=45.4, t90_centre_ps=44.8
stress res_wcs_hbt_bcs temp=85.0 vdd=3.135: npn_count=1125, vce_max_v=1.3192, vce_max_on_v=1.3192, sink_vce_min_v=0.4659, vbc_max_v=0.3835
preamp res_wcs_hbt_bcs temp=85.0 vdd=3.135: f3db=1.1505e+10, gain_db=13.975, bw_ghz=11.505, pm_deg=137.2
stress res_wcs_hbt_bcs cmpin=0.125 temp=85.0 vdd=3.135: npn_count=1125, vce_max_v=1.3158, vce_max_on_v=1.3158, sink_vce_min_v=0.4721, vbc_max_v=0.3835
thresholds res_wcs_hbt_bcs temp=85.0 vdd=3.135: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/cross/res_wcs_hbt_bcs/spec/thresholds/res_wcs_hbt_bcs_temp_85.0_vdd_3.135/run.log
headroom res_wcs_hbt_bcs temp=85.0 vdd=3.135: vbq_v=0.77772, vbs_v=0.78117, vcc_ma=83.099, tail_vce_v=0.72868, tail_ratio=1.0049
e2c res_wcs_hbt_bcs temp=85.0 vdd=3.135: t_lane1=3.3022e-09..3.3038e-09, t_lane2=4.3022e-09..4.3038e-09, t_lane3=5.3022e-09..5.3038e-09, vddl=1.08, vhigh=1.0142, vlow=0.090654, t_in_rise=3.3033e-09, t_in_fall=3.8033e-09, t_even_rise=3.3964e-09, t_even_fall=3.9189e-09, t_odd_rise=3.8964e-09, t_odd_fall=3.4189e-09, t_even_rise2=4.3964e-09, s_max=0.31066, s_min=-0.3106, i_clk=0.0071778, i_vcc=0.0010487, i_vdd=0.0014369, t_s20=3.2713e-09, t_s80=3.2994e-09, peak=0.50093..1.08, voh_frac=0.93906, vol_frac=0.083939, delay_ps=115.68, lv_vmax_v=1.08, lane_duty=0.52253, spine_pp_v=0.62126, spine_edge_ps=28.077, clkbuf_ma=7.1778, e2c_vcc_ma=0.52433 and 7 more
bias res_wcs_hbt_bcs temp=85.0 vdd=3.135: fcross=4.7406e+07..6.8546e+07, pm=83.079..85.254, vbq_v=0.77769, vbs_v=0.77797, iref_ratio=0.99993, pm_deg=83.079
row tree_bw, met on the schematic: 26.7179 GHz (at least 8) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row tree_hd3, met on the schematic: -75.73 dBc (at most -38) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row regeneration, met on the schematic: 45.4 ps (at most 150) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row vce_stress, met on the schematic: 1.3192 V (at most 1.5) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row preamp_stability, met on the schematic: 137.2 deg (at least 45) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row tree_bw_stretch, met on the schematic: 26.7179 GHz (at least 15) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row vbc_clock, met on the schematic: 0.3835 V (at most 0.4) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row sink_vce, met on the schematic: 0.4721 V (at least 0.3) at res_wcs_hbt_bcs cmpin=0.125 temp=85.0 vdd=3.135
row sink_vce_cold, met on the schematic: 0.4721 V (at least 0.25) at res_wcs_hbt_bcs cmpin=0.125 temp=85.0 vdd=3.135
row threshold_lsb, not measured: 1 of 1 runs gave no value: at res_wcs_hbt_bcs temp=85.0 vdd=3.135, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/cross/res_wcs_hbt_bcs/spec/thresholds/res_wcs_hbt_bcs_temp_85.0_vdd_3.135/run.log
row tail_current, met on the schematic: 1.00488 ratio (at least 0.9, at most 1.1) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row e2c_high, met on the schematic: 0.939064 ratio (at least 0.9) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row e2c_low, met on the schematic: 0.0839389 ratio (at most 0.1) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row e2c_delay, missed on the schematic: 115.682 ps (at most 100) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row lv_voltage, met on the schematic: 1.08 V (at most 1.39) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
row bias_stability, met on the schematic: 83.0793 deg (at least 45) at res_wcs_hbt_bcs temp=85.0 vdd=3.135
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 5 more; runs in build/cross/res_wcs_hbt_bcs/spec
```

### slow_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 32.588 | GHz | slow temp=-40.0 vdd=3.135 | 32.588 | 32.588 | met on the schematic |
| tree HD3 at 1 GHz and full scale | at most -38 | -66.79 | dBc | slow temp=-40.0 vdd=3.135 | -66.79 | -66.79 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 44.1 | ps | slow temp=-40.0 vdd=3.135 | 44.1 | 44.1 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 | 1.4478 | V | slow temp=-40.0 vdd=3.135 | 1.4478 | 1.4478 | met on the schematic |
| phase margin of the Cherry Hooper feedback loop | at least 45 | 122.2 | deg | slow temp=-40.0 vdd=3.135 | 122.2 | 122.2 | met on the schematic |
| tree_bw_stretch | at least 15 | 32.588 | GHz | slow temp=-40.0 vdd=3.135 | 32.588 | 32.588 | met on the schematic (stretch) |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 | 0.3963 | V | slow temp=-40.0 vdd=3.135 | 0.3963 | 0.3963 | met on the schematic |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.2259 | V | slow cmpin=0.125 temp=-40.0 vdd=3.135 | 0.2259 | 0.2259 | missed on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.2259 | V | slow cmpin=0.125 temp=-40.0 vdd=3.135 | 0.2259 | 0.2259 | missed on the schematic |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 | 47.294 | mV | slow temp=-40.0 vdd=3.135 | 47.294 | 47.294 | met on the schematic |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 | 1.0057 | ratio | slow temp=-40.0 vdd=3.135 | 1.0057 | 1.0057 | met on the schematic |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.93002 | ratio | slow temp=-40.0 vdd=3.135 | 0.93002 | 0.93002 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.053646 | ratio | slow temp=-40.0 vdd=3.135 | 0.053646 | 0.053646 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 105.06 | ps | slow temp=-40.0 vdd=3.135 | 105.06 | 105.06 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.08 | V | slow temp=-40.0 vdd=3.135 | 1.08 | 1.08 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 84.295 | deg | slow temp=-40.0 vdd=3.135 | 84.295 | 84.295 | met on the schematic |

```
tree slow temp=-40.0 vdd=3.135: f3db=3.2588e+10, bw_ghz=32.588, gain_db=-5.6661, hd3_dbc=-66.79
regen slow temp=-40.0 vdd=3.135: inp0=1.3185, inn0=1.4657, refp0=1.3055, refn0=1.4475, inp3=1.3946, inn3=1.3896, overdrive_mv=5.251, overdrive_centre_mv=5.009, t90_ps=44.1, t90_centre_ps=42.6
stress slow temp=-40.0 vdd=3.135: npn_count=1125, vce_max_v=1.4478, vce_max_on_v=1.4478, sink_vce_min_v=0.2258, vbc_max_v=0.3963
preamp slow temp=-40.0 vdd=3.135: f3db=1.0983e+10, gain_db=17.993, bw_ghz=10.983, pm_deg=122.2
stress slow cmpin=0.125 temp=-40.0 vdd=3.135: npn_count=1125, vce_max_v=1.4479, vce_max_on_v=1.4479, sink_vce_min_v=0.2259, vbc_max_v=0.3963
thresholds slow temp=-40.0 vdd=3.135: threshold0_mv=-141.9, threshold1_mv=-94.578, threshold2_mv=-47.281, threshold3_mv=-0, threshold4_mv=47.281, threshold5_mv=94.579, threshold6_mv=141.9, lsb_mv=47.294, offset_mv=0, error_lsb=0.0003, op_stepping=4
headroom slow temp=-40.0 vdd=3.135: vbq_v=0.91429, vbs_v=0.91688, vcc_ma=83.042, tail_vce_v=0.3505, tail_ratio=1.0057
e2c slow temp=-40.0 vdd=3.135: t_lane1=3.8066e-09..3.8088e-09, t_lane2=4.8066e-09..4.8088e-09, t_lane3=5.8066e-09..5.8088e-09, vddl=1.08, vhigh=1.0044, vlow=0.057937, t_in_rise=3.808e-09, t_in_fall=3.308e-09, t_even_rise=3.913e-09, t_even_fall=3.4058e-09, t_odd_rise=3.413e-09, t_odd_fall=3.9058e-09, t_even_rise2=4.913e-09, s_max=0.32485, s_min=-0.32461, i_clk=0.0072509, i_vcc=0.0010536, i_vdd=0.0012852, t_s20=3.2717e-09, t_s80=3.2998e-09, peak=0.3418..1.08, voh_frac=0.93002, vol_frac=0.053646, delay_ps=105.06, lv_vmax_v=1.08, lane_duty=0.49274, spine_pp_v=0.64947, spine_edge_ps=28.161, clkbuf_ma=7.2509, e2c_vcc_ma=0.52678 and 7 more
bias slow temp=-40.0 vdd=3.135: fcross=5.5159e+07..7.9741e+07, pm=84.295..86.102, vbq_v=0.91425, vbs_v=0.91445, iref_ratio=0.99962, pm_deg=84.295
row tree_bw, met on the schematic: 32.5881 GHz (at least 8) at slow temp=-40.0 vdd=3.135
row tree_hd3, met on the schematic: -66.79 dBc (at most -38) at slow temp=-40.0 vdd=3.135
row regeneration, met on the schematic: 44.1 ps (at most 150) at slow temp=-40.0 vdd=3.135
row vce_stress, met on the schematic: 1.4478 V (at most 1.5) at slow temp=-40.0 vdd=3.135
row preamp_stability, met on the schematic: 122.2 deg (at least 45) at slow temp=-40.0 vdd=3.135
row tree_bw_stretch, met on the schematic: 32.5881 GHz (at least 15) at slow temp=-40.0 vdd=3.135
row vbc_clock, met on the schematic: 0.3963 V (at most 0.4) at slow temp=-40.0 vdd=3.135
row sink_vce, missed on the schematic: 0.2259 V (at least 0.3) at slow cmpin=0.125 temp=-40.0 vdd=3.135
row sink_vce_cold, missed on the schematic: 0.2259 V (at least 0.25) at slow cmpin=0.125 temp=-40.0 vdd=3.135
row threshold_lsb, met on the schematic: 47.294 mV (at least 40, at most 60) at slow temp=-40.0 vdd=3.135
row tail_current, met on the schematic: 1.00571 ratio (at least 0.9, at most 1.1) at slow temp=-40.0 vdd=3.135
row e2c_high, met on the schematic: 0.930015 ratio (at least 0.9) at slow temp=-40.0 vdd=3.135
row e2c_low, met on the schematic: 0.0536457 ratio (at most 0.1) at slow temp=-40.0 vdd=3.135
row e2c_delay, missed on the schematic: 105.06 ps (at most 100) at slow temp=-40.0 vdd=3.135
row lv_voltage, met on the schematic: 1.08 V (at most 1.39) at slow temp=-40.0 vdd=3.135
row bias_stability, met on the schematic: 84.2952 deg (at least 45) at slow temp=-40.0 vdd=3.135
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 5 more; runs in build/cross/slow_cold/spec
```

### slow_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 23.224 | GHz | slow temp=85.0 vdd=3.135 | 23.224 | 23.224 | met on the schematic |
| tree HD3 at 1 GHz and full scale | at most -38 | -71.71 | dBc | slow temp=85.0 vdd=3.135 | -71.71 | -71.71 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 55.2 | ps | slow temp=85.0 vdd=3.135 | 55.2 | 55.2 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 | 1.3554 | V | slow temp=85.0 vdd=3.135 | 1.3554 | 1.3554 | met on the schematic |
| phase margin of the Cherry Hooper feedback loop | at least 45 | 158.7 | deg | slow temp=85.0 vdd=3.135 | 158.7 | 158.7 | met on the schematic |
| tree_bw_stretch | at least 15 | 23.224 | GHz | slow temp=85.0 vdd=3.135 | 23.224 | 23.224 | met on the schematic (stretch) |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 | 0.3933 | V | slow temp=85.0 vdd=3.135 | 0.3933 | 0.3933 | met on the schematic |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.3716 | V | slow cmpin=0.125 temp=85.0 vdd=3.135 | 0.3716 | 0.3716 | met on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.3716 | V | slow cmpin=0.125 temp=85.0 vdd=3.135 | 0.3716 | 0.3716 | met on the schematic |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 | 47.181 | mV | slow temp=85.0 vdd=3.135 | 47.181 | 47.181 | met on the schematic |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 | 1.0136 | ratio | slow temp=85.0 vdd=3.135 | 1.0136 | 1.0136 | met on the schematic |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.92939 | ratio | slow temp=85.0 vdd=3.135 | 0.92939 | 0.92939 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.061983 | ratio | slow temp=85.0 vdd=3.135 | 0.061983 | 0.061983 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 126.57 | ps | slow temp=85.0 vdd=3.135 | 126.57 | 126.57 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.08 | V | slow temp=85.0 vdd=3.135 | 1.08 | 1.08 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 85.644 | deg | slow temp=85.0 vdd=3.135 | 85.644 | 85.644 | met on the schematic |

```
tree slow temp=85.0 vdd=3.135: f3db=2.3224e+10, bw_ghz=23.224, gain_db=-5.6211, hd3_dbc=-71.71
regen slow temp=85.0 vdd=3.135: inp0=1.436, inn0=1.5831, refp0=1.3023, refn0=1.4442, inp3=1.512, inn3=1.507, overdrive_mv=5.193, overdrive_centre_mv=5.006, t90_ps=55.2, t90_centre_ps=54.1
stress slow temp=85.0 vdd=3.135: npn_count=1125, vce_max_v=1.3554, vce_max_on_v=1.3554, sink_vce_min_v=0.3726, vbc_max_v=0.3933
preamp slow temp=85.0 vdd=3.135: f3db=8.6885e+09, gain_db=13.283, bw_ghz=8.6885, pm_deg=158.7
stress slow cmpin=0.125 temp=85.0 vdd=3.135: npn_count=1125, vce_max_v=1.3567, vce_max_on_v=1.3567, sink_vce_min_v=0.3716, vbc_max_v=0.3936
thresholds slow temp=85.0 vdd=3.135: threshold0_mv=-141.57, threshold1_mv=-94.335, threshold2_mv=-47.154, threshold3_mv=-0, threshold4_mv=47.154, threshold5_mv=94.335, threshold6_mv=141.57, lsb_mv=47.181, offset_mv=0, error_lsb=0.0006, op_stepping=1
headroom slow temp=85.0 vdd=3.135: vbq_v=0.7953, vbs_v=0.80211, vcc_ma=83.651, tail_vce_v=0.67488, tail_ratio=1.0136
e2c slow temp=85.0 vdd=3.135: t_lane1=3.3115e-09..3.8126e-09, t_lane2=4.3115e-09..4.8126e-09, t_lane3=5.3115e-09..5.8126e-09, vddl=1.08, vhigh=1.0037, vlow=0.066941, t_in_rise=3.8126e-09, t_in_fall=3.3126e-09, t_even_rise=3.9357e-09, t_even_fall=3.4392e-09, t_odd_rise=3.4357e-09, t_odd_fall=3.9391e-09, t_even_rise2=4.9357e-09, s_max=0.26764, s_min=-0.26753, i_clk=0.006251, i_vcc=0.00089579, i_vdd=0.001156, t_s20=3.2744e-09, t_s80=3.3093e-09, peak=0.3924..1.08, voh_frac=0.92939, vol_frac=0.061983, delay_ps=126.57, lv_vmax_v=1.08, lane_duty=0.50342, spine_pp_v=0.53517, spine_edge_ps=34.864, clkbuf_ma=6.251, e2c_vcc_ma=0.44789 and 7 more
bias slow temp=85.0 vdd=3.135: fcross=4.2331e+07..6.1244e+07, pm=85.644..87.161, vbq_v=0.79521, vbs_v=0.79575, iref_ratio=0.99984, pm_deg=85.644
row tree_bw, met on the schematic: 23.2241 GHz (at least 8) at slow temp=85.0 vdd=3.135
row tree_hd3, met on the schematic: -71.71 dBc (at most -38) at slow temp=85.0 vdd=3.135
row regeneration, met on the schematic: 55.2 ps (at most 150) at slow temp=85.0 vdd=3.135
row vce_stress, met on the schematic: 1.3554 V (at most 1.5) at slow temp=85.0 vdd=3.135
row preamp_stability, met on the schematic: 158.7 deg (at least 45) at slow temp=85.0 vdd=3.135
row tree_bw_stretch, met on the schematic: 23.2241 GHz (at least 15) at slow temp=85.0 vdd=3.135
row vbc_clock, met on the schematic: 0.3933 V (at most 0.4) at slow temp=85.0 vdd=3.135
row sink_vce, met on the schematic: 0.3716 V (at least 0.3) at slow cmpin=0.125 temp=85.0 vdd=3.135
row sink_vce_cold, met on the schematic: 0.3716 V (at least 0.25) at slow cmpin=0.125 temp=85.0 vdd=3.135
row threshold_lsb, met on the schematic: 47.181 mV (at least 40, at most 60) at slow temp=85.0 vdd=3.135
row tail_current, met on the schematic: 1.01358 ratio (at least 0.9, at most 1.1) at slow temp=85.0 vdd=3.135
row e2c_high, met on the schematic: 0.929385 ratio (at least 0.9) at slow temp=85.0 vdd=3.135
row e2c_low, met on the schematic: 0.0619826 ratio (at most 0.1) at slow temp=85.0 vdd=3.135
row e2c_delay, missed on the schematic: 126.57 ps (at most 100) at slow temp=85.0 vdd=3.135
row lv_voltage, met on the schematic: 1.08 V (at most 1.39) at slow temp=85.0 vdd=3.135
row bias_stability, met on the schematic: 85.6437 deg (at least 45) at slow temp=85.0 vdd=3.135
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 5 more; runs in build/cross/slow_hot/spec
```

## 3 Figures of every run

| Case | Bench | Figure | Value |
|---|---|---|---|
| fast_cold | bias | vbq_v | 0.893119 |
| fast_cold | bias | vbs_v | 0.893184 |
| fast_cold | bias | iref_ratio | 0.999515 |
| fast_cold | bias | pm_deg | 82.7121 |
| fast_cold | e2c | voh_frac | 0.958022 |
| fast_cold | e2c | vol_frac | 0.0680951 |
| fast_cold | e2c | delay_ps | 112.687 |
| fast_cold | e2c | lv_vmax_v | 1.32 |
| fast_cold | e2c | lane_duty | 0.531497 |
| fast_cold | e2c | spine_pp_v | 0.600182 |
| fast_cold | e2c | spine_edge_ps | 20.235 |
| fast_cold | e2c | clkbuf_ma | 7.58826 |
| fast_cold | e2c | e2c_vcc_ma | 0.55005 |
| fast_cold | e2c | e2c_vdd_ma | 0.833145 |
| fast_cold | e2c | lane_period_min_ps | 1000 |
| fast_cold | e2c | lane_period_max_ps | 1000 |
| fast_cold | e2c | clk_fwd_vbc_v | 0.26875 |
| fast_cold | e2c | e2c_fwd_vbc_v | -0.0577506 |
| fast_cold | e2c | e2c_vce_max_v | 1.37143 |
| fast_cold | e2c | e2c_sink_vce_min_v | 1.09675 |
| fast_cold | headroom | vbq_v | 0.893127 |
| fast_cold | headroom | vbs_v | 0.893901 |
| fast_cold | headroom | vcc_ma | 84.1308 |
| fast_cold | headroom | tail_vce_v | 0.748987 |
| fast_cold | headroom | tail_ratio | 1.03811 |
| fast_cold | headroom | note | gmin stepping |
| fast_cold | headroom | note | failed |
| fast_cold | headroom | note | gmin stepping |
| fast_cold | headroom | note | gmin stepping |
| fast_cold | preamp | gain_db | 18.1265 |
| fast_cold | preamp | bw_ghz | 15.726 |
| fast_cold | preamp | pm_deg | 122.5 |
| fast_cold | regen | overdrive_mv | 5.302 |
| fast_cold | regen | overdrive_centre_mv | 5.009 |
| fast_cold | regen | note | gmin stepping |
| fast_cold | regen | note | gmin stepping |
| fast_cold | regen | t90_ps | 34.4 |
| fast_cold | regen | t90_centre_ps | 30.1 |
| fast_cold | stress | note | gmin stepping |
| fast_cold | stress | note | failed |
| fast_cold | stress | note | gmin stepping |
| fast_cold | stress | note | gmin stepping |
| fast_cold | stress | npn_count | 1125 |
| fast_cold | stress | vce_max_v | 1.4297 |
| fast_cold | stress | vce_max_on_v | 1.4297 |
| fast_cold | stress | sink_vce_min_v | 0.6021 |
| fast_cold | stress | vbc_max_v | 0.3991 |
| fast_cold | stress | note | gmin stepping |
| fast_cold | stress | note | failed |
| fast_cold | stress | note | gmin stepping |
| fast_cold | stress | note | gmin stepping |
| fast_cold | stress | npn_count | 1125 |
| fast_cold | stress | vce_max_v | 1.4296 |
| fast_cold | stress | vce_max_on_v | 1.4296 |
| fast_cold | stress | sink_vce_min_v | 0.6021 |
| fast_cold | stress | vbc_max_v | 0.3991 |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | note | failed |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | note | failed |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | note | failed |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | note | gmin stepping |
| fast_cold | thresholds | threshold0_mv | -158.891 |
| fast_cold | thresholds | threshold1_mv | -105.949 |
| fast_cold | thresholds | threshold2_mv | -52.973 |
| fast_cold | thresholds | threshold3_mv | 0.000 |
| fast_cold | thresholds | threshold4_mv | 52.973 |
| fast_cold | thresholds | threshold5_mv | 105.949 |
| fast_cold | thresholds | threshold6_mv | 158.891 |
| fast_cold | thresholds | lsb_mv | 52.967 |
| fast_cold | thresholds | offset_mv | 0.000 |
| fast_cold | thresholds | error_lsb | 0.0003 |
| fast_cold | thresholds | op_stepping | 6 |
| fast_cold | thresholds | note | error |
| fast_cold | tree | bw_ghz | 41.2346 |
| fast_cold | tree | gain_db | -6.47439 |
| fast_cold | tree | hd3_dbc | -71.40 |
| fast_hot_low | bias | vbq_v | 0.768646 |
| fast_hot_low | bias | vbs_v | 0.768888 |
| fast_hot_low | bias | iref_ratio | 0.999794 |
| fast_hot_low | bias | pm_deg | 81.5543 |
| fast_hot_low | e2c | voh_frac | 0.953749 |
| fast_hot_low | e2c | vol_frac | 0.0820812 |
| fast_hot_low | e2c | delay_ps | 132.314 |
| fast_hot_low | e2c | lv_vmax_v | 1.32 |
| fast_hot_low | e2c | lane_duty | 0.542456 |
| fast_hot_low | e2c | spine_pp_v | 0.541522 |
| fast_hot_low | e2c | spine_edge_ps | 25.32 |
| fast_hot_low | e2c | clkbuf_ma | 7.1809 |
| fast_hot_low | e2c | e2c_vcc_ma | 0.515354 |
| fast_hot_low | e2c | e2c_vdd_ma | 0.796808 |
| fast_hot_low | e2c | lane_period_min_ps | 999.999 |
| fast_hot_low | e2c | lane_period_max_ps | 1000 |
| fast_hot_low | e2c | clk_fwd_vbc_v | 0.275564 |
| fast_hot_low | e2c | e2c_fwd_vbc_v | 0.00721879 |
| fast_hot_low | e2c | e2c_vce_max_v | 1.15108 |
| fast_hot_low | e2c | e2c_sink_vce_min_v | 0.951296 |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | e2c | note | failed |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | e2c | note | failed |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | e2c | note | failed |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | e2c | note | gmin stepping |
| fast_hot_low | headroom | vbq_v | 0.76867 |
| fast_hot_low | headroom | vbs_v | 0.771809 |
| fast_hot_low | headroom | vcc_ma | 84.5839 |
| fast_hot_low | headroom | tail_vce_v | 0.761146 |
| fast_hot_low | headroom | tail_ratio | 1.0575 |
| fast_hot_low | headroom | note | gmin stepping |
| fast_hot_low | headroom | note | failed |
| fast_hot_low | headroom | note | gmin stepping |
| fast_hot_low | headroom | note | gmin stepping |
| fast_hot_low | preamp | gain_db | 13.2066 |
| fast_hot_low | preamp | bw_ghz | 11.9504 |
| fast_hot_low | preamp | note | gmin stepping |
| fast_hot_low | preamp | note | gmin stepping |
| fast_hot_low | preamp | note | error |
| fast_hot_low | preamp | note | failed |
| fast_hot_low | regen | overdrive_mv | 5.244 |
| fast_hot_low | regen | overdrive_centre_mv | 5.008 |
| fast_hot_low | regen | note | gmin stepping |
| fast_hot_low | regen | note | gmin stepping |
| fast_hot_low | regen | t90_ps | 40.3 |
| fast_hot_low | regen | t90_centre_ps | 38.7 |
| fast_hot_low | stress | note | gmin stepping |
| fast_hot_low | stress | note | failed |
| fast_hot_low | stress | note | gmin stepping |
| fast_hot_low | stress | note | gmin stepping |
| fast_hot_low | stress | note | gmin stepping |
| fast_hot_low | stress | note | gmin stepping |
| fast_hot_low | stress | npn_count | 1125 |
| fast_hot_low | stress | vce_max_v | 1.2485 |
| fast_hot_low | stress | vce_max_on_v | 1.2485 |
| fast_hot_low | stress | sink_vce_min_v | 0.5686 |
| fast_hot_low | stress | vbc_max_v | 0.3352 |
| fast_hot_low | thresholds | note | gmin stepping |
| fast_hot_low | thresholds | note | failed |
| fast_hot_low | thresholds | note | gmin stepping |
| fast_hot_low | thresholds | note | gmin stepping |
| fast_hot_low | thresholds | threshold0_mv | -143.723 |
| fast_hot_low | thresholds | threshold1_mv | -95.807 |
| fast_hot_low | thresholds | threshold2_mv | -47.900 |
| fast_hot_low | thresholds | threshold3_mv | 0.000 |
| fast_hot_low | thresholds | threshold4_mv | 47.900 |
| fast_hot_low | thresholds | threshold5_mv | 95.807 |
| fast_hot_low | thresholds | threshold6_mv | 143.723 |
| fast_hot_low | thresholds | lsb_mv | 47.906 |
| fast_hot_low | thresholds | offset_mv | 0.000 |
| fast_hot_low | thresholds | error_lsb | 0.0001 |
| fast_hot_low | thresholds | op_stepping | 2 |
| fast_hot_low | thresholds | note | error |
| fast_hot_low | tree | bw_ghz | 28.7156 |
| fast_hot_low | tree | gain_db | -6.43115 |
| fast_hot_low | tree | note | gmin stepping |
| fast_hot_low | tree | note | gmin stepping |
| fast_hot_low | tree | note | gmin stepping |
| fast_hot_low | tree | note | gmin stepping |
| fast_hot_low | tree | hd3_dbc | -76.64 |
| iref_zero_cold | headroom | vcc_ma | 11.3068 |
| iref_zero_cold | headroom | tail_vce_v | 1.93069 |
| iref_zero_cold | stress | note | gmin stepping |
| iref_zero_cold | stress | note | failed |
| iref_zero_cold | stress | note | gmin stepping |
| iref_zero_cold | stress | note | failed |
| iref_zero_cold | stress | note | source stepping |
| iref_zero_cold | stress | note | failed |
| iref_zero_cold | stress | npn_count | 1125 |
| iref_zero_cold | stress | vce_max_v | 3.1705 |
| iref_zero_cold | stress | vce_max_on_v | 1.3455 |
| iref_zero_cold | stress | sink_vce_min_v | 1.0077 |
| iref_zero_cold | stress | vbc_max_v | 0.5277 |
| iref_zero_cold | stress | note | gmin stepping |
| iref_zero_cold | stress | note | failed |
| iref_zero_cold | stress | note | gmin stepping |
| iref_zero_hot | bias | iref_ratio | 2509.4 |
| iref_zero_hot | bias | note | gmin stepping |
| iref_zero_hot | bias | note | gmin stepping |
| iref_zero_hot | bias | note | gmin stepping |
| iref_zero_hot | bias | note | gmin stepping |
| iref_zero_hot | bias | note | Error |
| iref_zero_hot | bias | note | failed |
| iref_zero_hot | bias | note | gmin stepping |
| iref_zero_hot | bias | note | gmin stepping |
| iref_zero_hot | bias | note | gmin stepping |
| iref_zero_hot | bias | note | gmin stepping |
| iref_zero_hot | bias | note | Error |
| iref_zero_hot | bias | note | failed |
| res_bcs_hbt_wcs | bias | vbq_v | 0.905401 |
| res_bcs_hbt_wcs | bias | vbs_v | 0.905581 |
| res_bcs_hbt_wcs | bias | iref_ratio | 0.999486 |
| res_bcs_hbt_wcs | bias | pm_deg | 82.8847 |
| res_bcs_hbt_wcs | e2c | voh_frac | 0.952647 |
| res_bcs_hbt_wcs | e2c | vol_frac | 0.0528822 |
| res_bcs_hbt_wcs | e2c | delay_ps | 116.149 |
| res_bcs_hbt_wcs | e2c | lv_vmax_v | 1.32 |
| res_bcs_hbt_wcs | e2c | lane_duty | 0.521184 |
| res_bcs_hbt_wcs | e2c | spine_pp_v | 0.569844 |
| res_bcs_hbt_wcs | e2c | spine_edge_ps | 24.679 |
| res_bcs_hbt_wcs | e2c | clkbuf_ma | 7.22783 |
| res_bcs_hbt_wcs | e2c | e2c_vcc_ma | 0.517141 |
| res_bcs_hbt_wcs | e2c | e2c_vdd_ma | 0.749353 |
| res_bcs_hbt_wcs | e2c | lane_period_min_ps | 1000 |
| res_bcs_hbt_wcs | e2c | lane_period_max_ps | 1000 |
| res_bcs_hbt_wcs | e2c | clk_fwd_vbc_v | 0.266661 |
| res_bcs_hbt_wcs | e2c | e2c_fwd_vbc_v | -0.107637 |
| res_bcs_hbt_wcs | e2c | e2c_vce_max_v | 1.44579 |
| res_bcs_hbt_wcs | e2c | e2c_sink_vce_min_v | 1.01811 |
| res_bcs_hbt_wcs | e2c | note | gmin stepping |
| res_bcs_hbt_wcs | e2c | note | failed |
| res_bcs_hbt_wcs | e2c | note | gmin stepping |
| res_bcs_hbt_wcs | e2c | note | gmin stepping |
| res_bcs_hbt_wcs | headroom | note | gmin stepping |
| res_bcs_hbt_wcs | headroom | note | failed |
| res_bcs_hbt_wcs | headroom | note | gmin stepping |
| res_bcs_hbt_wcs | preamp | gain_db | 17.3056 |
| res_bcs_hbt_wcs | preamp | bw_ghz | 11.4354 |
| res_bcs_hbt_wcs | preamp | pm_deg | 139.6 |
| res_bcs_hbt_wcs | regen | overdrive_mv | 5.282 |
| res_bcs_hbt_wcs | regen | overdrive_centre_mv | 5.008 |
| res_bcs_hbt_wcs | regen | note | gmin stepping |
| res_bcs_hbt_wcs | regen | note | failed |
| res_bcs_hbt_wcs | regen | note | gmin stepping |
| res_bcs_hbt_wcs | regen | note | gmin stepping |
| res_bcs_hbt_wcs | regen | t90_ps | 42.8 |
| res_bcs_hbt_wcs | regen | t90_centre_ps | 34.8 |
| res_bcs_hbt_wcs | stress | note | gmin stepping |
| res_bcs_hbt_wcs | stress | note | gmin stepping |
| res_bcs_hbt_wcs | stress | npn_count | 1125 |
| res_bcs_hbt_wcs | stress | vce_max_v | 1.4194 |
| res_bcs_hbt_wcs | stress | vce_max_on_v | 1.4194 |
| res_bcs_hbt_wcs | stress | sink_vce_min_v | 0.5784 |
| res_bcs_hbt_wcs | stress | vbc_max_v | 0.4117 |
| res_bcs_hbt_wcs | stress | note | gmin stepping |
| res_bcs_hbt_wcs | stress | note | gmin stepping |
| res_bcs_hbt_wcs | stress | npn_count | 1125 |
| res_bcs_hbt_wcs | stress | vce_max_v | 1.4195 |
| res_bcs_hbt_wcs | stress | vce_max_on_v | 1.4195 |
| res_bcs_hbt_wcs | stress | sink_vce_min_v | 0.5784 |
| res_bcs_hbt_wcs | stress | vbc_max_v | 0.4117 |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | note | failed |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | note | failed |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | note | failed |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | note | gmin stepping |
| res_bcs_hbt_wcs | thresholds | threshold0_mv | -158.817 |
| res_bcs_hbt_wcs | thresholds | threshold1_mv | -105.882 |
| res_bcs_hbt_wcs | thresholds | threshold2_mv | -52.937 |
| res_bcs_hbt_wcs | thresholds | threshold3_mv | 0.000 |
| res_bcs_hbt_wcs | thresholds | threshold4_mv | 52.937 |
| res_bcs_hbt_wcs | thresholds | threshold5_mv | 105.882 |
| res_bcs_hbt_wcs | thresholds | threshold6_mv | 158.817 |
| res_bcs_hbt_wcs | thresholds | lsb_mv | 52.939 |
| res_bcs_hbt_wcs | thresholds | offset_mv | 0.000 |
| res_bcs_hbt_wcs | thresholds | error_lsb | 0.0001 |
| res_bcs_hbt_wcs | thresholds | op_stepping | 6 |
| res_bcs_hbt_wcs | thresholds | note | error |
| res_bcs_hbt_wcs | tree | bw_ghz | 35.2195 |
| res_bcs_hbt_wcs | tree | gain_db | -6.4759 |
| res_bcs_hbt_wcs | tree | hd3_dbc | -66.12 |
| res_wcs_hbt_bcs | bias | vbq_v | 0.77769 |
| res_wcs_hbt_bcs | bias | vbs_v | 0.777967 |
| res_wcs_hbt_bcs | bias | iref_ratio | 0.999928 |
| res_wcs_hbt_bcs | bias | pm_deg | 83.0793 |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | bias | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | voh_frac | 0.939064 |
| res_wcs_hbt_bcs | e2c | vol_frac | 0.0839389 |
| res_wcs_hbt_bcs | e2c | delay_ps | 115.682 |
| res_wcs_hbt_bcs | e2c | lv_vmax_v | 1.08 |
| res_wcs_hbt_bcs | e2c | lane_duty | 0.522525 |
| res_wcs_hbt_bcs | e2c | spine_pp_v | 0.621255 |
| res_wcs_hbt_bcs | e2c | spine_edge_ps | 28.077 |
| res_wcs_hbt_bcs | e2c | clkbuf_ma | 7.17782 |
| res_wcs_hbt_bcs | e2c | e2c_vcc_ma | 0.524334 |
| res_wcs_hbt_bcs | e2c | e2c_vdd_ma | 0.718469 |
| res_wcs_hbt_bcs | e2c | lane_period_min_ps | 999.999 |
| res_wcs_hbt_bcs | e2c | lane_period_max_ps | 1000 |
| res_wcs_hbt_bcs | e2c | clk_fwd_vbc_v | 0.32997 |
| res_wcs_hbt_bcs | e2c | e2c_fwd_vbc_v | 0.132555 |
| res_wcs_hbt_bcs | e2c | e2c_vce_max_v | 1.02994 |
| res_wcs_hbt_bcs | e2c | e2c_sink_vce_min_v | 0.796483 |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | note | failed |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | note | failed |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | note | failed |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | e2c | note | gmin stepping |
| res_wcs_hbt_bcs | headroom | vbq_v | 0.77772 |
| res_wcs_hbt_bcs | headroom | vbs_v | 0.781168 |
| res_wcs_hbt_bcs | headroom | vcc_ma | 83.0988 |
| res_wcs_hbt_bcs | headroom | tail_vce_v | 0.728682 |
| res_wcs_hbt_bcs | headroom | tail_ratio | 1.00488 |
| res_wcs_hbt_bcs | headroom | note | gmin stepping |
| res_wcs_hbt_bcs | headroom | note | failed |
| res_wcs_hbt_bcs | headroom | note | gmin stepping |
| res_wcs_hbt_bcs | headroom | note | gmin stepping |
| res_wcs_hbt_bcs | preamp | gain_db | 13.9751 |
| res_wcs_hbt_bcs | preamp | bw_ghz | 11.5053 |
| res_wcs_hbt_bcs | preamp | note | gmin stepping |
| res_wcs_hbt_bcs | preamp | note | failed |
| res_wcs_hbt_bcs | preamp | note | gmin stepping |
| res_wcs_hbt_bcs | preamp | note | gmin stepping |
| res_wcs_hbt_bcs | preamp | pm_deg | 137.2 |
| res_wcs_hbt_bcs | regen | overdrive_mv | 5.245 |
| res_wcs_hbt_bcs | regen | overdrive_centre_mv | 5.008 |
| res_wcs_hbt_bcs | regen | note | gmin stepping |
| res_wcs_hbt_bcs | regen | note | gmin stepping |
| res_wcs_hbt_bcs | regen | t90_ps | 45.4 |
| res_wcs_hbt_bcs | regen | t90_centre_ps | 44.8 |
| res_wcs_hbt_bcs | stress | note | gmin stepping |
| res_wcs_hbt_bcs | stress | note | gmin stepping |
| res_wcs_hbt_bcs | stress | npn_count | 1125 |
| res_wcs_hbt_bcs | stress | vce_max_v | 1.3158 |
| res_wcs_hbt_bcs | stress | vce_max_on_v | 1.3158 |
| res_wcs_hbt_bcs | stress | sink_vce_min_v | 0.4721 |
| res_wcs_hbt_bcs | stress | vbc_max_v | 0.3835 |
| res_wcs_hbt_bcs | stress | note | gmin stepping |
| res_wcs_hbt_bcs | stress | note | failed |
| res_wcs_hbt_bcs | stress | note | gmin stepping |
| res_wcs_hbt_bcs | stress | note | gmin stepping |
| res_wcs_hbt_bcs | stress | npn_count | 1125 |
| res_wcs_hbt_bcs | stress | vce_max_v | 1.3192 |
| res_wcs_hbt_bcs | stress | vce_max_on_v | 1.3192 |
| res_wcs_hbt_bcs | stress | sink_vce_min_v | 0.4659 |
| res_wcs_hbt_bcs | stress | vbc_max_v | 0.3835 |
| res_wcs_hbt_bcs | thresholds | note | gmin stepping |
| res_wcs_hbt_bcs | thresholds | note | failed |
| res_wcs_hbt_bcs | thresholds | note | gmin stepping |
| res_wcs_hbt_bcs | thresholds | note | failed |
| res_wcs_hbt_bcs | thresholds | note | source stepping |
| res_wcs_hbt_bcs | thresholds | note | failed |
| res_wcs_hbt_bcs | thresholds | note | timestep too small |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Timestep too small |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | thresholds | note | Error |
| res_wcs_hbt_bcs | tree | bw_ghz | 26.7179 |
| res_wcs_hbt_bcs | tree | gain_db | -5.61786 |
| res_wcs_hbt_bcs | tree | note | gmin stepping |
| res_wcs_hbt_bcs | tree | note | gmin stepping |
| res_wcs_hbt_bcs | tree | note | gmin stepping |
| res_wcs_hbt_bcs | tree | note | gmin stepping |
| res_wcs_hbt_bcs | tree | hd3_dbc | -75.73 |
| slow_cold | bias | vbq_v | 0.914249 |
| slow_cold | bias | vbs_v | 0.914453 |
| slow_cold | bias | iref_ratio | 0.999625 |
| slow_cold | bias | pm_deg | 84.2952 |
| slow_cold | e2c | voh_frac | 0.930015 |
| slow_cold | e2c | vol_frac | 0.0536457 |
| slow_cold | e2c | delay_ps | 105.06 |
| slow_cold | e2c | lv_vmax_v | 1.08 |
| slow_cold | e2c | lane_duty | 0.492742 |
| slow_cold | e2c | spine_pp_v | 0.649466 |
| slow_cold | e2c | spine_edge_ps | 28.161 |
| slow_cold | e2c | clkbuf_ma | 7.25089 |
| slow_cold | e2c | e2c_vcc_ma | 0.526783 |
| slow_cold | e2c | e2c_vdd_ma | 0.642576 |
| slow_cold | e2c | lane_period_min_ps | 1000 |
| slow_cold | e2c | lane_period_max_ps | 1000 |
| slow_cold | e2c | clk_fwd_vbc_v | 0.309055 |
| slow_cold | e2c | e2c_fwd_vbc_v | 0.0287068 |
| slow_cold | e2c | e2c_vce_max_v | 1.33333 |
| slow_cold | e2c | e2c_sink_vce_min_v | 0.616889 |
| slow_cold | headroom | vbq_v | 0.914286 |
| slow_cold | headroom | vbs_v | 0.916877 |
| slow_cold | headroom | vcc_ma | 83.042 |
| slow_cold | headroom | tail_vce_v | 0.350502 |
| slow_cold | headroom | tail_ratio | 1.00571 |
| slow_cold | headroom | note | gmin stepping |
| slow_cold | headroom | note | failed |
| slow_cold | headroom | note | gmin stepping |
| slow_cold | headroom | note | gmin stepping |
| slow_cold | preamp | gain_db | 17.9927 |
| slow_cold | preamp | bw_ghz | 10.9831 |
| slow_cold | preamp | pm_deg | 122.2 |
| slow_cold | regen | overdrive_mv | 5.251 |
| slow_cold | regen | overdrive_centre_mv | 5.009 |
| slow_cold | regen | note | gmin stepping |
| slow_cold | regen | note | failed |
| slow_cold | regen | note | gmin stepping |
| slow_cold | regen | note | gmin stepping |
| slow_cold | regen | t90_ps | 44.1 |
| slow_cold | regen | t90_centre_ps | 42.6 |
| slow_cold | stress | note | gmin stepping |
| slow_cold | stress | note | failed |
| slow_cold | stress | note | gmin stepping |
| slow_cold | stress | note | gmin stepping |
| slow_cold | stress | npn_count | 1125 |
| slow_cold | stress | vce_max_v | 1.4479 |
| slow_cold | stress | vce_max_on_v | 1.4479 |
| slow_cold | stress | sink_vce_min_v | 0.2259 |
| slow_cold | stress | vbc_max_v | 0.3963 |
| slow_cold | stress | note | gmin stepping |
| slow_cold | stress | note | gmin stepping |
| slow_cold | stress | npn_count | 1125 |
| slow_cold | stress | vce_max_v | 1.4478 |
| slow_cold | stress | vce_max_on_v | 1.4478 |
| slow_cold | stress | sink_vce_min_v | 0.2258 |
| slow_cold | stress | vbc_max_v | 0.3963 |
| slow_cold | thresholds | note | gmin stepping |
| slow_cold | thresholds | note | gmin stepping |
| slow_cold | thresholds | note | gmin stepping |
| slow_cold | thresholds | note | failed |
| slow_cold | thresholds | note | gmin stepping |
| slow_cold | thresholds | note | gmin stepping |
| slow_cold | thresholds | note | gmin stepping |
| slow_cold | thresholds | note | gmin stepping |
| slow_cold | thresholds | threshold0_mv | -141.895 |
| slow_cold | thresholds | threshold1_mv | -94.578 |
| slow_cold | thresholds | threshold2_mv | -47.281 |
| slow_cold | thresholds | threshold3_mv | -0.000 |
| slow_cold | thresholds | threshold4_mv | 47.281 |
| slow_cold | thresholds | threshold5_mv | 94.579 |
| slow_cold | thresholds | threshold6_mv | 141.895 |
| slow_cold | thresholds | lsb_mv | 47.294 |
| slow_cold | thresholds | offset_mv | 0.000 |
| slow_cold | thresholds | error_lsb | 0.0003 |
| slow_cold | thresholds | op_stepping | 4 |
| slow_cold | thresholds | note | error |
| slow_cold | tree | bw_ghz | 32.5881 |
| slow_cold | tree | gain_db | -5.66614 |
| slow_cold | tree | hd3_dbc | -66.79 |
| slow_hot | bias | vbq_v | 0.795208 |
| slow_hot | bias | vbs_v | 0.795745 |
| slow_hot | bias | iref_ratio | 0.999842 |
| slow_hot | bias | pm_deg | 85.6437 |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | bias | note | gmin stepping |
| slow_hot | e2c | voh_frac | 0.929385 |
| slow_hot | e2c | vol_frac | 0.0619826 |
| slow_hot | e2c | delay_ps | 126.57 |
| slow_hot | e2c | lv_vmax_v | 1.08 |
| slow_hot | e2c | lane_duty | 0.503418 |
| slow_hot | e2c | spine_pp_v | 0.535174 |
| slow_hot | e2c | spine_edge_ps | 34.864 |
| slow_hot | e2c | clkbuf_ma | 6.25098 |
| slow_hot | e2c | e2c_vcc_ma | 0.447894 |
| slow_hot | e2c | e2c_vdd_ma | 0.578023 |
| slow_hot | e2c | lane_period_min_ps | 999.999 |
| slow_hot | e2c | lane_period_max_ps | 1000 |
| slow_hot | e2c | clk_fwd_vbc_v | 0.287413 |
| slow_hot | e2c | e2c_fwd_vbc_v | 0.00787734 |
| slow_hot | e2c | e2c_vce_max_v | 1.15229 |
| slow_hot | e2c | e2c_sink_vce_min_v | 0.83762 |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | e2c | note | failed |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | e2c | note | failed |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | e2c | note | failed |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | e2c | note | gmin stepping |
| slow_hot | headroom | vbq_v | 0.795298 |
| slow_hot | headroom | vbs_v | 0.802106 |
| slow_hot | headroom | vcc_ma | 83.6514 |
| slow_hot | headroom | tail_vce_v | 0.674884 |
| slow_hot | headroom | tail_ratio | 1.01358 |
| slow_hot | headroom | note | gmin stepping |
| slow_hot | headroom | note | failed |
| slow_hot | headroom | note | gmin stepping |
| slow_hot | headroom | note | gmin stepping |
| slow_hot | preamp | gain_db | 13.283 |
| slow_hot | preamp | bw_ghz | 8.68853 |
| slow_hot | preamp | note | gmin stepping |
| slow_hot | preamp | note | failed |
| slow_hot | preamp | note | gmin stepping |
| slow_hot | preamp | note | gmin stepping |
| slow_hot | preamp | pm_deg | 158.7 |
| slow_hot | regen | overdrive_mv | 5.193 |
| slow_hot | regen | overdrive_centre_mv | 5.006 |
| slow_hot | regen | note | gmin stepping |
| slow_hot | regen | note | gmin stepping |
| slow_hot | regen | t90_ps | 55.2 |
| slow_hot | regen | t90_centre_ps | 54.1 |
| slow_hot | stress | note | gmin stepping |
| slow_hot | stress | note | failed |
| slow_hot | stress | note | gmin stepping |
| slow_hot | stress | note | gmin stepping |
| slow_hot | stress | npn_count | 1125 |
| slow_hot | stress | vce_max_v | 1.3567 |
| slow_hot | stress | vce_max_on_v | 1.3567 |
| slow_hot | stress | sink_vce_min_v | 0.3716 |
| slow_hot | stress | vbc_max_v | 0.3936 |
| slow_hot | stress | note | gmin stepping |
| slow_hot | stress | note | gmin stepping |
| slow_hot | stress | npn_count | 1125 |
| slow_hot | stress | vce_max_v | 1.3554 |
| slow_hot | stress | vce_max_on_v | 1.3554 |
| slow_hot | stress | sink_vce_min_v | 0.3726 |
| slow_hot | stress | vbc_max_v | 0.3933 |
| slow_hot | thresholds | note | gmin stepping |
| slow_hot | thresholds | note | gmin stepping |
| slow_hot | thresholds | threshold0_mv | -141.569 |
| slow_hot | thresholds | threshold1_mv | -94.335 |
| slow_hot | thresholds | threshold2_mv | -47.154 |
| slow_hot | thresholds | threshold3_mv | -0.000 |
| slow_hot | thresholds | threshold4_mv | 47.154 |
| slow_hot | thresholds | threshold5_mv | 94.335 |
| slow_hot | thresholds | threshold6_mv | 141.570 |
| slow_hot | thresholds | lsb_mv | 47.181 |
| slow_hot | thresholds | offset_mv | 0.000 |
| slow_hot | thresholds | error_lsb | 0.0006 |
| slow_hot | thresholds | op_stepping | 1 |
| slow_hot | thresholds | note | error |
| slow_hot | tree | bw_ghz | 23.2241 |
| slow_hot | tree | gain_db | -5.62112 |
| slow_hot | tree | note | gmin stepping |
| slow_hot | tree | note | gmin stepping |
| slow_hot | tree | note | gmin stepping |
| slow_hot | tree | note | gmin stepping |
| slow_hot | tree | hd3_dbc | -71.71 |
