# corners run of 2026-12-22

Made by `make corners` on commit 6912faf (README edits uncommitted) by benches/record.py. The slice
instances are its extraction (make extract) and every other block is its schematic.

## 1 Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest code error against an ideal quantizer, 64-sample sine, typical | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| largest code error against an ideal quantizer, 64-sample sine | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 17.13 | GHz | fast | 17.13 | 22.65 | met on the schematic |
| ENOB at 2 GS/s, 968.75 MHz at -1 dBFS, 64 coherent samples | at least 2.5 | 2.603 | bit | fast | 2.603 | 2.739 | met on the schematic |
| tree HD3 at 1 GHz and full scale | at most -38 | -66.31 | dBc | slow | -70.12 | -66.31 | met on the schematic |
| clock edge to 90% of full latch swing, 5 mV overdrive at the preamp input, drawn slice | at most 150 | 126.6 | ps | slow | 119.3 | 126.6 | met on the schematic |
| total power, analog and logic | at most 350 | 303.96 | mW | fast | 266.43 | 303.96 | met on the schematic |
| largest npn13G2 collector-emitter voltage at VCC 3.465 V, both ends of temperature | at most 1.5 |  | V |  |  |  | not measured |
| phase margin of the Cherry Hooper feedback loop | at least 45 | 122.4 | deg | slow | 122.4 | 180 | met on the schematic |
| enob_stretch | at least 2.8 | 2.603 | bit | fast | 2.603 | 2.739 | missed on the schematic (stretch) |
| tree_bw_stretch | at least 15 | 17.13 | GHz | fast | 17.13 | 22.65 | met on the schematic (stretch) |
| codes read from the lanes for the 64-sample record | at least 64 | 64 | count | tt | 64 | 64 | met on the schematic |
| CPU time of the converter transient on one thread | at most 600 | 422.8 | s | slow | 296.1 | 422.8 | met on the schematic |
| least time between a lane clock edge and a raw bit transition, on transistors | at least 100 | 179 | ps | fast | 179 | 210.5 | met on the schematic |
| largest forward Vbc of a switching or signal npn13G2 over the converter transient | at most 0.4 | 0.3885 | V | slow | 0.348 | 0.3885 | met on the schematic |
| largest forward Vbc of a switching or signal npn13G2, full scale and 0.6 V p-p clock at VCC 3.465 V | at most 0.4 |  | V |  |  |  | not measured |
| least Vce of a current sink, hot at low supply with the input common mode at its low edge | at least 0.3 | 0.3761 | V | slow cmpin=0.125 temp=85 | 0.3761 | 0.7121 | met on the schematic |
| least Vce of a current sink, cold at low supply with the input common mode at its low edge | at least 0.25 | 0.2298 | V | slow cmpin=0.125 | 0.2298 | 0.7121 | missed on the schematic |
| gmin or source stepping in the converter's operating point | at most 0 | 2 | count | tt | 2 | 2 | missed on the schematic |
| least output split of a slave latch or the divider at the operating point | at least 100 | 320 | mV | tt | 320 | 320 | met on the schematic |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 |  | mV |  |  |  | not measured |
| signal-pair sink current over nominal, input common mode and signal at their low edge | at least 0.9, at most 1.1 | 1.0578 | ratio | fast | 1.0057 | 1.0578 | met on the schematic |
| ECL-to-CMOS high level over VDD | at least 0.9 | 0.93001 | ratio | slow | 0.93001 | 0.95351 | met on the schematic |
| ECL-to-CMOS low level over VDD | at most 0.1 | 0.08219 | ratio | fast | 0.053648 | 0.08219 | met on the schematic |
| ECL-to-CMOS delay, worst of rise and fall | at most 100 | 130.66 | ps | fast | 104.97 | 130.66 | missed on the schematic |
| largest terminal voltage of an lv MOS in ECL to CMOS at VCC 3.465 V, VDD at its top plus 5% | at most 1.39 | 1.32 | V | fast vdd=3.465 | 1.08 | 1.32 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 81.574 | deg | fast | 81.574 | 84.295 | met on the schematic |

## 2 Verdicts printed by signoff

```
convert tt: codes=64, aperture_ps=-41.5, code_error_max=1, enob=2.694, capture_margin_ps=201.1, vbc_max_v=0.3599, start_split_mv=320, op_stepping=2, cpu_s=339.8
convert slow: codes=64, aperture_ps=-45, code_error_max=1, enob=2.739, capture_margin_ps=210.5, vbc_max_v=0.3885, start_split_mv=320, op_stepping=2, cpu_s=422.8
convert fast: codes=64, aperture_ps=-48.5, code_error_max=1, enob=2.603, capture_margin_ps=179, vbc_max_v=0.348, start_split_mv=320, op_stepping=2, cpu_s=296.1
tree tt: f3db=1.9446e+10, bw_ghz=19.446, gain_db=-6.0242, hd3_dbc=-69.37
tree slow: f3db=2.265e+10, bw_ghz=22.65, gain_db=-5.6661, hd3_dbc=-66.31
tree fast: f3db=1.713e+10, bw_ghz=17.13, gain_db=-6.4321, hd3_dbc=-70.12
regen tt: inp0=1.5493, inn0=1.7048, refp0=1.3739, refn0=1.5241, inp3=1.6296, inn3=1.6246, overdrive_mv=5.266, overdrive_centre_mv=4.999, t90_ps=120.6, t90_centre_ps=123.7
regen slow: inp0=1.3185, inn0=1.4658, refp0=1.3055, refn0=1.4475, inp3=1.3946, inn3=1.3896, overdrive_mv=5.261, overdrive_centre_mv=4.999, t90_ps=126.6, t90_centre_ps=132.2
regen fast: inp0=1.7762, inn0=1.9403, refp0=1.4426, refn0=1.6015, inp3=1.8607, inn3=1.8557, overdrive_mv=5.272, overdrive_centre_mv=5, t90_ps=119.3, t90_centre_ps=119.2
power tt: icc=-0.083233, idd=-0.0069161, viref=1.6223, analog_mw=282.8, vcc_ma=83.234, vdd_ma=6.9161, logic_mw=2.43, total_mw=285.23
power slow: icc=-0.082361, idd=-0.0059182, viref=1.7683, analog_mw=264.46, vcc_ma=82.361, vdd_ma=5.9182, logic_mw=1.97, total_mw=266.43
power fast: icc=-0.084022, idd=-0.0076228, viref=1.4796, analog_mw=301, vcc_ma=84.022, vdd_ma=7.6228, logic_mw=2.96, total_mw=303.96
stress tt temp=-40 vdd=3.465: npn_count=1125, vce_max_v=1.3948, vce_max_on_v=1.3948, sink_vce_min_v=0.5882, vbc_max_v=0.3699
stress tt temp=85 vdd=3.465: npn_count=1125, vce_max_v=1.3572, vce_max_on_v=1.3572, sink_vce_min_v=0.6916, vbc_max_v=0.3732
stress slow temp=-40 vdd=3.465: npn_count=1125, vce_max_v=1.4347, vce_max_on_v=1.4347, sink_vce_min_v=0.5564, vbc_max_v=0.3952
stress slow temp=85 vdd=3.465: npn_count=1125, vce_max_v=1.3841, vce_max_on_v=1.3841, sink_vce_min_v=0.6669, vbc_max_v=0.3839
stress fast temp=-40 vdd=3.465: npn_count=1125, vce_max_v=1.4393, vce_max_on_v=1.4393, sink_vce_min_v=0.6024, vbc_max_v=0.4073
stress fast temp=85 vdd=3.465: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/corners/sim/spec/stress/fast_temp_85_vdd_3.465/run.log
preamp tt: f3db=1.1291e+10, gain_db=15.326, bw_ghz=11.291, pm_deg=139.2
preamp slow: f3db=1.0971e+10, gain_db=17.993, bw_ghz=10.971, pm_deg=122.4
preamp fast: f3db=1.1985e+10, gain_db=13.215, bw_ghz=11.985, pm_deg=180
stress tt cmpin=0.125 temp=85: npn_count=1125, vce_max_v=1.3103, vce_max_on_v=1.3103, sink_vce_min_v=0.6201, vbc_max_v=0.3681
stress slow cmpin=0.125 temp=85: npn_count=1125, vce_max_v=1.3473, vce_max_on_v=1.3473, sink_vce_min_v=0.3761, vbc_max_v=0.3724
stress fast cmpin=0.125 temp=85: npn_count=1125, vce_max_v=1.4646, vce_max_on_v=1.4646, sink_vce_min_v=0.7121, vbc_max_v=0.3547
stress tt cmpin=0.125: npn_count=1125, vce_max_v=1.3318, vce_max_on_v=1.3318, sink_vce_min_v=0.5682, vbc_max_v=0.3662
stress slow cmpin=0.125: npn_count=1125, vce_max_v=1.4354, vce_max_on_v=1.4354, sink_vce_min_v=0.2298, vbc_max_v=0.3925
stress fast cmpin=0.125: npn_count=1125, vce_max_v=1.4646, vce_max_on_v=1.4646, sink_vce_min_v=0.7121, vbc_max_v=0.3547
thresholds tt: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/corners/sim/spec/thresholds/tt/run.log
thresholds slow: threshold0_mv=-141.9, threshold1_mv=-94.578, threshold2_mv=-47.281, threshold3_mv=-0, threshold4_mv=47.281, threshold5_mv=94.579, threshold6_mv=141.9, lsb_mv=47.294, offset_mv=0, error_lsb=0.0003, op_stepping=3
thresholds fast: threshold0_mv=-158.83, threshold1_mv=-105.89, threshold2_mv=-52.943, threshold3_mv=0, threshold4_mv=52.943, threshold5_mv=105.89, threshold6_mv=158.83, lsb_mv=52.945, offset_mv=0, error_lsb=0, op_stepping=2
headroom tt: vbq_v=0.83956, vbs_v=0.84283, vcc_ma=83.892, tail_vce_v=0.72093, tail_ratio=1.0273
headroom slow: vbq_v=0.91429, vbs_v=0.91688, vcc_ma=83.042, tail_vce_v=0.3505, tail_ratio=1.0057
headroom fast: vbq_v=0.76874, vbs_v=0.77099, vcc_ma=84.468, tail_vce_v=1.0908, tail_ratio=1.0578
e2c tt: t_lane1=3.3013e-09..3.803e-09, t_lane2=4.3013e-09..4.803e-09, t_lane3=5.3013e-09..5.803e-09, vddl=1.2, vhigh=1.1341, vlow=0.078233, t_in_rise=3.3025e-09, t_in_fall=3.8025e-09, t_even_rise=3.3978e-09, t_even_fall=3.9185e-09, t_odd_rise=3.8978e-09, t_odd_fall=3.4186e-09, t_even_rise2=4.3978e-09, s_max=0.29309, s_min=-0.29301, i_clk=0.0071133, i_vcc=0.0010278, i_vdd=0.0014501, t_s20=3.2712e-09, t_s80=3.2977e-09, peak=0.53504..1.2, voh_frac=0.94506, vol_frac=0.065194, delay_ps=116.1, lv_vmax_v=1.2, lane_duty=0.52078, spine_pp_v=0.5861, spine_edge_ps=26.513, clkbuf_ma=7.1133, e2c_vcc_ma=0.51389 and 7 more
e2c slow: t_lane1=3.8065e-09..3.8087e-09, t_lane2=4.8065e-09..4.8087e-09, t_lane3=5.8065e-09..5.8087e-09, vddl=1.08, vhigh=1.0044, vlow=0.05794, t_in_rise=3.8079e-09, t_in_fall=3.3079e-09, t_even_rise=3.9129e-09, t_even_fall=3.4056e-09, t_odd_rise=3.4129e-09, t_odd_fall=3.9056e-09, t_even_rise2=4.9129e-09, s_max=0.3248, s_min=-0.32457, i_clk=0.0072513, i_vcc=0.0010536, i_vdd=0.0012851, t_s20=3.2717e-09, t_s80=3.2999e-09, peak=0.3418..1.08, voh_frac=0.93001, vol_frac=0.053648, delay_ps=104.97, lv_vmax_v=1.08, lane_duty=0.49277, spine_pp_v=0.64936, spine_edge_ps=28.195, clkbuf_ma=7.2513, e2c_vcc_ma=0.52681 and 7 more
e2c fast: t_lane1=3.7964e-09..3.7976e-09, t_lane2=4.7964e-09..4.7976e-09, t_lane3=5.7964e-09..5.7976e-09, vddl=1.32, vhigh=1.2586, vlow=0.10849, t_in_rise=3.7972e-09, t_in_fall=3.2972e-09, t_even_rise=3.8862e-09, t_even_fall=3.4279e-09, t_odd_rise=3.3862e-09, t_odd_fall=3.9279e-09, t_even_rise2=4.8862e-09, s_max=0.27375, s_min=-0.27372, i_clk=0.0072624, i_vcc=0.0010438, i_vdd=0.001609, t_s20=3.2704e-09, t_s80=3.2955e-09, peak=0.73164..1.32, voh_frac=0.95351, vol_frac=0.08219, delay_ps=130.66, lv_vmax_v=1.32, lane_duty=0.54173, spine_pp_v=0.54748, spine_edge_ps=25.147, clkbuf_ma=7.2624, e2c_vcc_ma=0.52189 and 7 more
e2c tt vdd=3.465: t_lane1=3.3024e-09..3.8012e-09, t_lane2=4.3024e-09..4.8012e-09, t_lane3=5.3024e-09..5.8012e-09, vddl=1.2, vhigh=1.134, vlow=0.078257, t_in_rise=3.3024e-09, t_in_fall=3.8024e-09, t_even_rise=3.3975e-09, t_even_fall=3.9182e-09, t_odd_rise=3.8975e-09, t_odd_fall=3.4182e-09, t_even_rise2=4.3975e-09, s_max=0.29341, s_min=-0.29333, i_clk=0.0071219, i_vcc=0.0010293, i_vdd=0.0014516, t_s20=3.2712e-09, t_s80=3.2976e-09, peak=0.53483..1.2, voh_frac=0.94501, vol_frac=0.065214, delay_ps=115.81, lv_vmax_v=1.2, lane_duty=0.52069, spine_pp_v=0.58674, spine_edge_ps=26.426, clkbuf_ma=7.1219, e2c_vcc_ma=0.51464 and 7 more
e2c slow vdd=3.465: t_lane1=3.8062e-09..3.8084e-09, t_lane2=4.8062e-09..4.8084e-09, t_lane3=5.8062e-09..5.8084e-09, vddl=1.08, vhigh=1.0043, vlow=0.057964, t_in_rise=3.8076e-09, t_in_fall=3.3076e-09, t_even_rise=3.9122e-09, t_even_fall=3.4049e-09, t_odd_rise=3.4122e-09, t_odd_fall=3.9049e-09, t_even_rise2=4.9122e-09, s_max=0.32483, s_min=-0.32459, i_clk=0.0072543, i_vcc=0.0010544, i_vdd=0.0012854, t_s20=3.2717e-09, t_s80=3.2996e-09, peak=0.34167..1.08, voh_frac=0.92994, vol_frac=0.05367, delay_ps=104.64, lv_vmax_v=1.08, lane_duty=0.49272, spine_pp_v=0.64942, spine_edge_ps=27.976, clkbuf_ma=7.2543, e2c_vcc_ma=0.52722 and 7 more
e2c fast vdd=3.465: t_lane1=3.7964e-09..3.7976e-09, t_lane2=4.7964e-09..4.7976e-09, t_lane3=5.7964e-09..5.7976e-09, vddl=1.32, vhigh=1.2586, vlow=0.10849, t_in_rise=3.7972e-09, t_in_fall=3.2972e-09, t_even_rise=3.8862e-09, t_even_fall=3.4279e-09, t_odd_rise=3.3862e-09, t_odd_fall=3.9279e-09, t_even_rise2=4.8862e-09, s_max=0.27375, s_min=-0.27372, i_clk=0.0072624, i_vcc=0.0010438, i_vdd=0.001609, t_s20=3.2704e-09, t_s80=3.2955e-09, peak=0.73164..1.32, voh_frac=0.95351, vol_frac=0.08219, delay_ps=130.66, lv_vmax_v=1.32, lane_duty=0.54173, spine_pp_v=0.54748, spine_edge_ps=25.147, clkbuf_ma=7.2624, e2c_vcc_ma=0.52189 and 7 more
bias tt: fcross=5.6328e+07..8.3811e+07, pm=83.289..85.545, vbq_v=0.83952, vbs_v=0.83978, iref_ratio=0.99968, pm_deg=83.289
bias slow: fcross=5.5159e+07..7.9741e+07, pm=84.295..86.102, vbq_v=0.91425, vbs_v=0.91445, iref_ratio=0.99962, pm_deg=84.295
bias fast: fcross=5.9594e+07..9.1646e+07, pm=81.574..84.574, vbq_v=0.76871, vbs_v=0.76895, iref_ratio=0.99979, pm_deg=81.574
row function_typ, met on the schematic: 1 LSB (at most 1) at tt; 3 values from 1 to 1
row function, met on the schematic: 1 LSB (at most 1) at tt; 3 values from 1 to 1
row tree_bw, met on the schematic: 17.13 GHz (at least 8) at fast; 3 values from 17.13 to 22.65
row enob, met on the schematic: 2.603 bit (at least 2.5) at fast; 3 values from 2.603 to 2.739
row tree_hd3, met on the schematic: -66.31 dBc (at most -38) at slow; 3 values from -70.12 to -66.31
row regeneration, met on the schematic: 126.6 ps (at most 150) at slow; 3 values from 119.3 to 126.6
row power, met on the schematic: 303.959 mW (at most 350) at fast; 3 values from 266.43 to 303.96
row vce_stress, not measured: 1 of 6 runs gave no value: at fast temp=85 vdd=3.465, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/corners/sim/spec/stress/fast_temp_85_vdd_3.465/run.log
row preamp_stability, met on the schematic: 122.4 deg (at least 45) at slow; 3 values from 122.4 to 180
row enob_stretch, missed on the schematic: 2.603 bit (at least 2.8) at fast; 3 values from 2.603 to 2.739, 3 outside
row tree_bw_stretch, met on the schematic: 17.13 GHz (at least 15) at fast; 3 values from 17.13 to 22.65
row record_length, met on the schematic: 64 count (at least 64) at tt; 3 values from 64 to 64
row convert_cpu, met on the schematic: 422.8 s (at most 600) at slow; 3 values from 296.1 to 422.8
row lane_capture, met on the schematic: 179 ps (at least 100) at fast; 3 values from 179 to 210.5
row vbc_convert, met on the schematic: 0.3885 V (at most 0.4) at slow; 3 values from 0.348 to 0.3885
row vbc_clock, not measured: 1 of 6 runs gave no value: at fast temp=85 vdd=3.465, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/corners/sim/spec/stress/fast_temp_85_vdd_3.465/run.log
row sink_vce, met on the schematic: 0.3761 V (at least 0.3) at slow cmpin=0.125 temp=85; 3 values from 0.3761 to 0.7121
row sink_vce_cold, missed on the schematic: 0.2298 V (at least 0.25) at slow cmpin=0.125; 3 values from 0.2298 to 0.7121, 1 outside
row op_convert, missed on the schematic: 2 count (at most 0) at tt; 3 values from 2 to 2, 3 outside
row start_split, met on the schematic: 320 mV (at least 100) at tt; 3 values from 320 to 320
row threshold_lsb, not measured: 1 of 3 runs gave no value: at tt, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/corners/sim/spec/thresholds/tt/run.log
row tail_current, met on the schematic: 1.0578 ratio (at least 0.9, at most 1.1) at fast; 3 values from 1.0057 to 1.0578
row e2c_high, met on the schematic: 0.930008 ratio (at least 0.9) at slow; 3 values from 0.93001 to 0.95351
row e2c_low, met on the schematic: 0.0821899 ratio (at most 0.1) at fast; 3 values from 0.053648 to 0.08219
row e2c_delay, missed on the schematic: 130.659 ps (at most 100) at fast; 3 values from 104.97 to 130.66, 3 outside
row lv_voltage, met on the schematic: 1.32 V (at most 1.39) at fast vdd=3.465; 3 values from 1.08 to 1.32
row bias_stability, met on the schematic: 81.5744 deg (at least 45) at fast; 3 values from 81.574 to 84.295
Not a sign-off. Schematic of ecl2cmos, term, bias, tree_l1, ladder and 2 more; runs in build/corners/sim/spec
```

## 3 Figures of every run

| Bench | Run | Figure | Value |
|---|---|---|---|
| bias | fast | vbq_v | 0.768709 |
| bias | fast | vbs_v | 0.768951 |
| bias | fast | iref_ratio | 0.999795 |
| bias | fast | pm_deg | 81.5744 |
| bias | slow | vbq_v | 0.914249 |
| bias | slow | vbs_v | 0.914453 |
| bias | slow | iref_ratio | 0.999625 |
| bias | slow | pm_deg | 84.2952 |
| bias | tt | vbq_v | 0.83952 |
| bias | tt | vbs_v | 0.839776 |
| bias | tt | iref_ratio | 0.999676 |
| bias | tt | pm_deg | 83.2892 |
| convert | fast | note | gmin stepping |
| convert | fast | note | failed |
| convert | fast | note | gmin stepping |
| convert | fast | note | gmin stepping |
| convert | fast | codes | 64 |
| convert | fast | aperture_ps | -48.5 |
| convert | fast | code_error_max | 1 |
| convert | fast | enob | 2.603 |
| convert | fast | capture_margin_ps | 179.0 |
| convert | fast | vbc_max_v | 0.3480 |
| convert | fast | start_split_mv | 320.0 |
| convert | fast | op_stepping | 2 |
| convert | fast | cpu_s | 296.1 |
| convert | fast | note | error |
| convert | slow | note | gmin stepping |
| convert | slow | note | failed |
| convert | slow | note | gmin stepping |
| convert | slow | note | gmin stepping |
| convert | slow | codes | 64 |
| convert | slow | aperture_ps | -45.0 |
| convert | slow | code_error_max | 1 |
| convert | slow | enob | 2.739 |
| convert | slow | capture_margin_ps | 210.5 |
| convert | slow | vbc_max_v | 0.3885 |
| convert | slow | start_split_mv | 320.0 |
| convert | slow | op_stepping | 2 |
| convert | slow | cpu_s | 422.8 |
| convert | slow | note | error |
| convert | tt | note | gmin stepping |
| convert | tt | note | failed |
| convert | tt | note | gmin stepping |
| convert | tt | note | gmin stepping |
| convert | tt | codes | 64 |
| convert | tt | aperture_ps | -41.5 |
| convert | tt | code_error_max | 1 |
| convert | tt | enob | 2.694 |
| convert | tt | capture_margin_ps | 201.1 |
| convert | tt | vbc_max_v | 0.3599 |
| convert | tt | start_split_mv | 320.0 |
| convert | tt | op_stepping | 2 |
| convert | tt | cpu_s | 339.8 |
| convert | tt | note | error |
| e2c | fast | voh_frac | 0.953511 |
| e2c | fast | vol_frac | 0.0821899 |
| e2c | fast | delay_ps | 130.659 |
| e2c | fast | lv_vmax_v | 1.32 |
| e2c | fast | lane_duty | 0.541726 |
| e2c | fast | spine_pp_v | 0.547478 |
| e2c | fast | spine_edge_ps | 25.147 |
| e2c | fast | clkbuf_ma | 7.26242 |
| e2c | fast | e2c_vcc_ma | 0.521887 |
| e2c | fast | e2c_vdd_ma | 0.804499 |
| e2c | fast | lane_period_min_ps | 999.999 |
| e2c | fast | lane_period_max_ps | 1000 |
| e2c | fast | clk_fwd_vbc_v | 0.277704 |
| e2c | fast | e2c_fwd_vbc_v | 0.0154661 |
| e2c | fast | e2c_vce_max_v | 1.43449 |
| e2c | fast | e2c_sink_vce_min_v | 1.27237 |
| e2c | fast | note | gmin stepping |
| e2c | fast | note | failed |
| e2c | fast | note | gmin stepping |
| e2c | fast | note | gmin stepping |
| e2c | fast | note | gmin stepping |
| e2c | fast | note | failed |
| e2c | fast | note | gmin stepping |
| e2c | fast | note | gmin stepping |
| e2c | fast | note | gmin stepping |
| e2c | fast | note | failed |
| e2c | fast | note | gmin stepping |
| e2c | fast | note | gmin stepping |
| e2c | fast_vdd_3.465 | voh_frac | 0.953511 |
| e2c | fast_vdd_3.465 | vol_frac | 0.0821899 |
| e2c | fast_vdd_3.465 | delay_ps | 130.659 |
| e2c | fast_vdd_3.465 | lv_vmax_v | 1.32 |
| e2c | fast_vdd_3.465 | lane_duty | 0.541726 |
| e2c | fast_vdd_3.465 | spine_pp_v | 0.547478 |
| e2c | fast_vdd_3.465 | spine_edge_ps | 25.147 |
| e2c | fast_vdd_3.465 | clkbuf_ma | 7.26242 |
| e2c | fast_vdd_3.465 | e2c_vcc_ma | 0.521887 |
| e2c | fast_vdd_3.465 | e2c_vdd_ma | 0.804499 |
| e2c | fast_vdd_3.465 | lane_period_min_ps | 999.999 |
| e2c | fast_vdd_3.465 | lane_period_max_ps | 1000 |
| e2c | fast_vdd_3.465 | clk_fwd_vbc_v | 0.277704 |
| e2c | fast_vdd_3.465 | e2c_fwd_vbc_v | 0.0154661 |
| e2c | fast_vdd_3.465 | e2c_vce_max_v | 1.43449 |
| e2c | fast_vdd_3.465 | e2c_sink_vce_min_v | 1.27237 |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | fast_vdd_3.465 | note | failed |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | fast_vdd_3.465 | note | failed |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | fast_vdd_3.465 | note | failed |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | fast_vdd_3.465 | note | gmin stepping |
| e2c | slow | voh_frac | 0.930008 |
| e2c | slow | vol_frac | 0.0536478 |
| e2c | slow | delay_ps | 104.968 |
| e2c | slow | lv_vmax_v | 1.08 |
| e2c | slow | lane_duty | 0.492769 |
| e2c | slow | spine_pp_v | 0.649363 |
| e2c | slow | spine_edge_ps | 28.195 |
| e2c | slow | clkbuf_ma | 7.25128 |
| e2c | slow | e2c_vcc_ma | 0.526812 |
| e2c | slow | e2c_vdd_ma | 0.642567 |
| e2c | slow | lane_period_min_ps | 999.999 |
| e2c | slow | lane_period_max_ps | 1000 |
| e2c | slow | clk_fwd_vbc_v | 0.309015 |
| e2c | slow | e2c_fwd_vbc_v | 0.0287718 |
| e2c | slow | e2c_vce_max_v | 1.33216 |
| e2c | slow | e2c_sink_vce_min_v | 0.616753 |
| e2c | slow_vdd_3.465 | voh_frac | 0.929939 |
| e2c | slow_vdd_3.465 | vol_frac | 0.0536703 |
| e2c | slow_vdd_3.465 | delay_ps | 104.64 |
| e2c | slow_vdd_3.465 | lv_vmax_v | 1.08 |
| e2c | slow_vdd_3.465 | lane_duty | 0.492716 |
| e2c | slow_vdd_3.465 | spine_pp_v | 0.649422 |
| e2c | slow_vdd_3.465 | spine_edge_ps | 27.976 |
| e2c | slow_vdd_3.465 | clkbuf_ma | 7.25431 |
| e2c | slow_vdd_3.465 | e2c_vcc_ma | 0.527219 |
| e2c | slow_vdd_3.465 | e2c_vdd_ma | 0.642678 |
| e2c | slow_vdd_3.465 | lane_period_min_ps | 1000 |
| e2c | slow_vdd_3.465 | lane_period_max_ps | 1000 |
| e2c | slow_vdd_3.465 | clk_fwd_vbc_v | 0.310049 |
| e2c | slow_vdd_3.465 | e2c_fwd_vbc_v | 0.0310219 |
| e2c | slow_vdd_3.465 | e2c_vce_max_v | 1.32725 |
| e2c | slow_vdd_3.465 | e2c_sink_vce_min_v | 0.946233 |
| e2c | tt | voh_frac | 0.945063 |
| e2c | tt | vol_frac | 0.0651943 |
| e2c | tt | delay_ps | 116.096 |
| e2c | tt | lv_vmax_v | 1.2 |
| e2c | tt | lane_duty | 0.52078 |
| e2c | tt | spine_pp_v | 0.586098 |
| e2c | tt | spine_edge_ps | 26.513 |
| e2c | tt | clkbuf_ma | 7.1133 |
| e2c | tt | e2c_vcc_ma | 0.513887 |
| e2c | tt | e2c_vdd_ma | 0.725062 |
| e2c | tt | lane_period_min_ps | 999.999 |
| e2c | tt | lane_period_max_ps | 1000 |
| e2c | tt | clk_fwd_vbc_v | 0.306764 |
| e2c | tt | e2c_fwd_vbc_v | -0.00636551 |
| e2c | tt | e2c_vce_max_v | 1.22739 |
| e2c | tt | e2c_sink_vce_min_v | 0.924006 |
| e2c | tt | note | gmin stepping |
| e2c | tt | note | gmin stepping |
| e2c | tt | note | gmin stepping |
| e2c | tt | note | gmin stepping |
| e2c | tt | note | gmin stepping |
| e2c | tt | note | gmin stepping |
| e2c | tt_vdd_3.465 | voh_frac | 0.945011 |
| e2c | tt_vdd_3.465 | vol_frac | 0.0652145 |
| e2c | tt_vdd_3.465 | delay_ps | 115.811 |
| e2c | tt_vdd_3.465 | lv_vmax_v | 1.2 |
| e2c | tt_vdd_3.465 | lane_duty | 0.520692 |
| e2c | tt_vdd_3.465 | spine_pp_v | 0.586738 |
| e2c | tt_vdd_3.465 | spine_edge_ps | 26.426 |
| e2c | tt_vdd_3.465 | clkbuf_ma | 7.12188 |
| e2c | tt_vdd_3.465 | e2c_vcc_ma | 0.514644 |
| e2c | tt_vdd_3.465 | e2c_vdd_ma | 0.725814 |
| e2c | tt_vdd_3.465 | lane_period_min_ps | 1000 |
| e2c | tt_vdd_3.465 | lane_period_max_ps | 1000 |
| e2c | tt_vdd_3.465 | clk_fwd_vbc_v | 0.307089 |
| e2c | tt_vdd_3.465 | e2c_fwd_vbc_v | -0.00409467 |
| e2c | tt_vdd_3.465 | e2c_vce_max_v | 1.27225 |
| e2c | tt_vdd_3.465 | e2c_sink_vce_min_v | 1.08843 |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| e2c | tt_vdd_3.465 | note | failed |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| e2c | tt_vdd_3.465 | note | failed |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| e2c | tt_vdd_3.465 | note | failed |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| e2c | tt_vdd_3.465 | note | gmin stepping |
| headroom | fast | vbq_v | 0.76874 |
| headroom | fast | vbs_v | 0.770987 |
| headroom | fast | vcc_ma | 84.4675 |
| headroom | fast | tail_vce_v | 1.09084 |
| headroom | fast | tail_ratio | 1.0578 |
| headroom | fast | note | gmin stepping |
| headroom | fast | note | failed |
| headroom | fast | note | gmin stepping |
| headroom | fast | note | gmin stepping |
| headroom | slow | vbq_v | 0.914286 |
| headroom | slow | vbs_v | 0.916877 |
| headroom | slow | vcc_ma | 83.042 |
| headroom | slow | tail_vce_v | 0.350502 |
| headroom | slow | tail_ratio | 1.00571 |
| headroom | slow | note | gmin stepping |
| headroom | slow | note | failed |
| headroom | slow | note | gmin stepping |
| headroom | slow | note | gmin stepping |
| headroom | tt | vbq_v | 0.839556 |
| headroom | tt | vbs_v | 0.84283 |
| headroom | tt | vcc_ma | 83.8924 |
| headroom | tt | tail_vce_v | 0.720925 |
| headroom | tt | tail_ratio | 1.02728 |
| headroom | tt | note | gmin stepping |
| headroom | tt | note | failed |
| headroom | tt | note | gmin stepping |
| headroom | tt | note | gmin stepping |
| power | fast | analog_mw | 300.999 |
| power | fast | vcc_ma | 84.0219 |
| power | fast | vdd_ma | 7.62282 |
| power | fast | note | gmin stepping |
| power | fast | note | failed |
| power | fast | note | gmin stepping |
| power | fast | note | gmin stepping |
| power | fast | logic_mw | 2.96 |
| power | fast | total_mw | 303.959 |
| power | slow | analog_mw | 264.457 |
| power | slow | vcc_ma | 82.3613 |
| power | slow | vdd_ma | 5.91816 |
| power | slow | note | gmin stepping |
| power | slow | note | failed |
| power | slow | note | gmin stepping |
| power | slow | note | gmin stepping |
| power | slow | logic_mw | 1.97 |
| power | slow | total_mw | 266.427 |
| power | tt | analog_mw | 282.802 |
| power | tt | vcc_ma | 83.2335 |
| power | tt | vdd_ma | 6.91609 |
| power | tt | note | gmin stepping |
| power | tt | note | failed |
| power | tt | note | gmin stepping |
| power | tt | note | gmin stepping |
| power | tt | logic_mw | 2.43 |
| power | tt | total_mw | 285.232 |
| preamp | fast | gain_db | 13.2147 |
| preamp | fast | bw_ghz | 11.9852 |
| preamp | fast | note | gmin stepping |
| preamp | fast | note | gmin stepping |
| preamp | fast | pm_deg | 180.0 |
| preamp | slow | gain_db | 17.9927 |
| preamp | slow | bw_ghz | 10.971 |
| preamp | slow | pm_deg | 122.4 |
| preamp | tt | gain_db | 15.3262 |
| preamp | tt | bw_ghz | 11.2909 |
| preamp | tt | note | gmin stepping |
| preamp | tt | note | gmin stepping |
| preamp | tt | pm_deg | 139.2 |
| regen | fast | overdrive_mv | 5.272 |
| regen | fast | overdrive_centre_mv | 5 |
| regen | fast | note | gmin stepping |
| regen | fast | note | failed |
| regen | fast | note | gmin stepping |
| regen | fast | note | gmin stepping |
| regen | fast | t90_ps | 119.3 |
| regen | fast | t90_centre_ps | 119.2 |
| regen | slow | overdrive_mv | 5.261 |
| regen | slow | overdrive_centre_mv | 4.999 |
| regen | slow | note | gmin stepping |
| regen | slow | note | gmin stepping |
| regen | slow | t90_ps | 126.6 |
| regen | slow | t90_centre_ps | 132.2 |
| regen | tt | overdrive_mv | 5.266 |
| regen | tt | overdrive_centre_mv | 4.999 |
| regen | tt | note | gmin stepping |
| regen | tt | note | failed |
| regen | tt | note | gmin stepping |
| regen | tt | note | gmin stepping |
| regen | tt | t90_ps | 120.6 |
| regen | tt | t90_centre_ps | 123.7 |
| stress | fast_cmpin_0.125 | note | gmin stepping |
| stress | fast_cmpin_0.125 | note | failed |
| stress | fast_cmpin_0.125 | note | gmin stepping |
| stress | fast_cmpin_0.125 | note | gmin stepping |
| stress | fast_cmpin_0.125 | npn_count | 1125 |
| stress | fast_cmpin_0.125 | vce_max_v | 1.4646 |
| stress | fast_cmpin_0.125 | vce_max_on_v | 1.4646 |
| stress | fast_cmpin_0.125 | sink_vce_min_v | 0.7121 |
| stress | fast_cmpin_0.125 | vbc_max_v | 0.3547 |
| stress | fast_cmpin_0.125_temp_85 | note | gmin stepping |
| stress | fast_cmpin_0.125_temp_85 | note | failed |
| stress | fast_cmpin_0.125_temp_85 | note | gmin stepping |
| stress | fast_cmpin_0.125_temp_85 | note | gmin stepping |
| stress | fast_cmpin_0.125_temp_85 | npn_count | 1125 |
| stress | fast_cmpin_0.125_temp_85 | vce_max_v | 1.4646 |
| stress | fast_cmpin_0.125_temp_85 | vce_max_on_v | 1.4646 |
| stress | fast_cmpin_0.125_temp_85 | sink_vce_min_v | 0.7121 |
| stress | fast_cmpin_0.125_temp_85 | vbc_max_v | 0.3547 |
| stress | fast_temp_-40_vdd_3.465 | note | gmin stepping |
| stress | fast_temp_-40_vdd_3.465 | note | failed |
| stress | fast_temp_-40_vdd_3.465 | note | gmin stepping |
| stress | fast_temp_-40_vdd_3.465 | note | gmin stepping |
| stress | fast_temp_-40_vdd_3.465 | npn_count | 1125 |
| stress | fast_temp_-40_vdd_3.465 | vce_max_v | 1.4393 |
| stress | fast_temp_-40_vdd_3.465 | vce_max_on_v | 1.4393 |
| stress | fast_temp_-40_vdd_3.465 | sink_vce_min_v | 0.6024 |
| stress | fast_temp_-40_vdd_3.465 | vbc_max_v | 0.4073 |
| stress | fast_temp_85_vdd_3.465 | note | gmin stepping |
| stress | fast_temp_85_vdd_3.465 | note | failed |
| stress | fast_temp_85_vdd_3.465 | note | gmin stepping |
| stress | fast_temp_85_vdd_3.465 | note | failed |
| stress | fast_temp_85_vdd_3.465 | note | source stepping |
| stress | fast_temp_85_vdd_3.465 | note | failed |
| stress | fast_temp_85_vdd_3.465 | note | timestep too small |
| stress | fast_temp_85_vdd_3.465 | note | Error |
| stress | fast_temp_85_vdd_3.465 | note | failed |
| stress | fast_temp_85_vdd_3.465 | note | Timestep too small |
| stress | fast_temp_85_vdd_3.465 | note | Error |
| stress | fast_temp_85_vdd_3.465 | note | Error |
| stress | slow_cmpin_0.125 | note | gmin stepping |
| stress | slow_cmpin_0.125 | note | gmin stepping |
| stress | slow_cmpin_0.125 | npn_count | 1125 |
| stress | slow_cmpin_0.125 | vce_max_v | 1.4354 |
| stress | slow_cmpin_0.125 | vce_max_on_v | 1.4354 |
| stress | slow_cmpin_0.125 | sink_vce_min_v | 0.2298 |
| stress | slow_cmpin_0.125 | vbc_max_v | 0.3925 |
| stress | slow_cmpin_0.125_temp_85 | note | gmin stepping |
| stress | slow_cmpin_0.125_temp_85 | note | gmin stepping |
| stress | slow_cmpin_0.125_temp_85 | npn_count | 1125 |
| stress | slow_cmpin_0.125_temp_85 | vce_max_v | 1.3473 |
| stress | slow_cmpin_0.125_temp_85 | vce_max_on_v | 1.3473 |
| stress | slow_cmpin_0.125_temp_85 | sink_vce_min_v | 0.3761 |
| stress | slow_cmpin_0.125_temp_85 | vbc_max_v | 0.3724 |
| stress | slow_temp_-40_vdd_3.465 | note | gmin stepping |
| stress | slow_temp_-40_vdd_3.465 | note | gmin stepping |
| stress | slow_temp_-40_vdd_3.465 | npn_count | 1125 |
| stress | slow_temp_-40_vdd_3.465 | vce_max_v | 1.4347 |
| stress | slow_temp_-40_vdd_3.465 | vce_max_on_v | 1.4347 |
| stress | slow_temp_-40_vdd_3.465 | sink_vce_min_v | 0.5564 |
| stress | slow_temp_-40_vdd_3.465 | vbc_max_v | 0.3952 |
| stress | slow_temp_85_vdd_3.465 | note | gmin stepping |
| stress | slow_temp_85_vdd_3.465 | note | gmin stepping |
| stress | slow_temp_85_vdd_3.465 | npn_count | 1125 |
| stress | slow_temp_85_vdd_3.465 | vce_max_v | 1.3841 |
| stress | slow_temp_85_vdd_3.465 | vce_max_on_v | 1.3841 |
| stress | slow_temp_85_vdd_3.465 | sink_vce_min_v | 0.6669 |
| stress | slow_temp_85_vdd_3.465 | vbc_max_v | 0.3839 |
| stress | tt_cmpin_0.125 | note | gmin stepping |
| stress | tt_cmpin_0.125 | note | gmin stepping |
| stress | tt_cmpin_0.125 | npn_count | 1125 |
| stress | tt_cmpin_0.125 | vce_max_v | 1.3318 |
| stress | tt_cmpin_0.125 | vce_max_on_v | 1.3318 |
| stress | tt_cmpin_0.125 | sink_vce_min_v | 0.5682 |
| stress | tt_cmpin_0.125 | vbc_max_v | 0.3662 |
| stress | tt_cmpin_0.125_temp_85 | note | gmin stepping |
| stress | tt_cmpin_0.125_temp_85 | note | gmin stepping |
| stress | tt_cmpin_0.125_temp_85 | npn_count | 1125 |
| stress | tt_cmpin_0.125_temp_85 | vce_max_v | 1.3103 |
| stress | tt_cmpin_0.125_temp_85 | vce_max_on_v | 1.3103 |
| stress | tt_cmpin_0.125_temp_85 | sink_vce_min_v | 0.6201 |
| stress | tt_cmpin_0.125_temp_85 | vbc_max_v | 0.3681 |
| stress | tt_temp_-40_vdd_3.465 | note | gmin stepping |
| stress | tt_temp_-40_vdd_3.465 | note | failed |
| stress | tt_temp_-40_vdd_3.465 | note | gmin stepping |
| stress | tt_temp_-40_vdd_3.465 | note | gmin stepping |
| stress | tt_temp_-40_vdd_3.465 | npn_count | 1125 |
| stress | tt_temp_-40_vdd_3.465 | vce_max_v | 1.3948 |
| stress | tt_temp_-40_vdd_3.465 | vce_max_on_v | 1.3948 |
| stress | tt_temp_-40_vdd_3.465 | sink_vce_min_v | 0.5882 |
| stress | tt_temp_-40_vdd_3.465 | vbc_max_v | 0.3699 |
| stress | tt_temp_85_vdd_3.465 | note | gmin stepping |
| stress | tt_temp_85_vdd_3.465 | note | failed |
| stress | tt_temp_85_vdd_3.465 | note | gmin stepping |
| stress | tt_temp_85_vdd_3.465 | note | gmin stepping |
| stress | tt_temp_85_vdd_3.465 | npn_count | 1125 |
| stress | tt_temp_85_vdd_3.465 | vce_max_v | 1.3572 |
| stress | tt_temp_85_vdd_3.465 | vce_max_on_v | 1.3572 |
| stress | tt_temp_85_vdd_3.465 | sink_vce_min_v | 0.6916 |
| stress | tt_temp_85_vdd_3.465 | vbc_max_v | 0.3732 |
| thresholds | fast | note | gmin stepping |
| thresholds | fast | note | failed |
| thresholds | fast | note | gmin stepping |
| thresholds | fast | note | gmin stepping |
| thresholds | fast | threshold0_mv | -158.834 |
| thresholds | fast | threshold1_mv | -105.890 |
| thresholds | fast | threshold2_mv | -52.943 |
| thresholds | fast | threshold3_mv | 0.000 |
| thresholds | fast | threshold4_mv | 52.943 |
| thresholds | fast | threshold5_mv | 105.890 |
| thresholds | fast | threshold6_mv | 158.834 |
| thresholds | fast | lsb_mv | 52.945 |
| thresholds | fast | offset_mv | 0.000 |
| thresholds | fast | error_lsb | 0.0000 |
| thresholds | fast | op_stepping | 2 |
| thresholds | fast | note | error |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | note | gmin stepping |
| thresholds | slow | threshold0_mv | -141.895 |
| thresholds | slow | threshold1_mv | -94.578 |
| thresholds | slow | threshold2_mv | -47.281 |
| thresholds | slow | threshold3_mv | -0.000 |
| thresholds | slow | threshold4_mv | 47.281 |
| thresholds | slow | threshold5_mv | 94.579 |
| thresholds | slow | threshold6_mv | 141.895 |
| thresholds | slow | lsb_mv | 47.294 |
| thresholds | slow | offset_mv | 0.000 |
| thresholds | slow | error_lsb | 0.0003 |
| thresholds | slow | op_stepping | 3 |
| thresholds | slow | note | error |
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
| thresholds | tt | note | Error |
| thresholds | tt | note | Error |
| thresholds | tt | note | Error |
| thresholds | tt | note | Error |
| thresholds | tt | note | Error |
| thresholds | tt | note | Error |
| thresholds | tt | note | Error |
| thresholds | tt | note | Error |
| thresholds | tt | note | Error |
| tree | fast | bw_ghz | 17.13 |
| tree | fast | gain_db | -6.43206 |
| tree | fast | note | gmin stepping |
| tree | fast | note | gmin stepping |
| tree | fast | note | gmin stepping |
| tree | fast | note | gmin stepping |
| tree | fast | hd3_dbc | -70.12 |
| tree | slow | bw_ghz | 22.6497 |
| tree | slow | gain_db | -5.66614 |
| tree | slow | hd3_dbc | -66.31 |
| tree | tt | bw_ghz | 19.4458 |
| tree | tt | gain_db | -6.02418 |
| tree | tt | note | gmin stepping |
| tree | tt | note | gmin stepping |
| tree | tt | note | gmin stepping |
| tree | tt | note | gmin stepping |
| tree | tt | hd3_dbc | -69.37 |
