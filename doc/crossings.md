# Crossings

This record is written by `scripts/crossings_doc.tcl` from the last `make crossings` run, which ran `signoff sim sweeps/crossings.toml lo startup body` with the extracted core at the seven corners that CI leaves out. Each row holds the specification's limit at the ends of the code and tune range. Failures are listed as they came. The status column is copied from signoff's own table, which reads "on the schematic" for these runs, although the configuration gives the core its layout, so that signoff simulates the core from its netlist as extracted by Magic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f_bottom | at most 2.35 | 2.2594 | GHz | ff_lowv_hot code=15 tune=1 | 2.0605 | 2.2594 | met on the schematic |
| f_top | at least 2.53 |  | GHz |  |  |  | not measured |
| quad_error | at most 3 |  | deg |  |  |  | not measured |
| swing | at least 400 | 481.99 | mVpp | ss_hot_rclow code=15 tune=1 | 481.99 | 637.26 | met on the schematic |
| startup | at most 100 | 4.3292 | ns | ff_hot_rchigh code=15 tune=1 | 2.9847 | 4.3292 | met on the schematic |
| loop_gain | at least 2 | 2.5635 |  | ff_hot_rchigh code=15 tune=1 | 2.5635 | 3.5808 | met on the schematic |
| body_current | at most 2 | 0.3225 | uA | ff_cold_rchigh code=15 tune=0.5 | 0.22727 | 0.3225 | met on the schematic |
| device_stress | at most 2 |  | V |  |  |  | not measured |
| mirror_saturation | at least 0 | 0.055343 | V | ss_cold_rclow code=15 tune=1 | 0.055343 | 0.087037 | met on the schematic |

## Every run

| Bench | Corner and point | Figures, or why the run failed |
|---|---|---|
| lo | ff_lowv_hot code=15 tune=1 | f_ghz=2.2594, phase_error_deg=0.0031814, swing_mvpp=485.54, i_supply_ma=12.169, lag_deg=90.003, edge_rise_deg=0.00070541, edge_fall_deg=0.0089926, edge_error_deg=0.0089926, offset_i_mv=0.0044204, offset_q_mv=0.04787, swing_i_mvpp=485.54, swing_q_mvpp=485.55, tank_amp_v=1.1062, tank_amp_max_v=1.1063, envelope_drift_pct=-0.045465, stress_peak_v=1.546, stress_peak_ns=6.3401, stress_sw_v=1.546, stress_inj_v=1.4848, stress_cas_v=0.72995, stress_buf_v=1.2237, stress_bank_v=1.4041, stress_var_v=1.4394, stress_window_v=1.4865, mirror_margin_v=0.073505, cascode_margin_v=0.26338, bbgen_margin_v=0.61558, i_tail_i_ma=2.6668, i_tail_q_ma=2.6668, well_above_tail_v=0.23955 and 3 more |
| lo | ss_cold_rclow code=15 tune=1 | f_ghz=2.2528, phase_error_deg=0.00722, swing_mvpp=492.66, i_supply_ma=12.445, lag_deg=89.993, edge_rise_deg=-0.0031037, edge_fall_deg=-0.0015888, edge_error_deg=0.0031037, offset_i_mv=0.0043238, offset_q_mv=0.062464, swing_i_mvpp=492.66, swing_q_mvpp=492.69, tank_amp_v=1.2213, tank_amp_max_v=1.2214, envelope_drift_pct=0.17769, stress_peak_v=1.6755, stress_peak_ns=6.7961, stress_sw_v=1.6755, stress_inj_v=1.5037, stress_cas_v=0.82152, stress_buf_v=1.3385, stress_bank_v=1.4165, stress_var_v=1.4756, stress_window_v=1.5867, mirror_margin_v=0.055343, cascode_margin_v=0.41501, bbgen_margin_v=0.27481, i_tail_i_ma=2.6953, i_tail_q_ma=2.6953, well_above_tail_v=0.59072 and 3 more |
| lo | ss_hot_rclow code=15 tune=1 | f_ghz=2.2548, phase_error_deg=0.0010069, swing_mvpp=481.99, i_supply_ma=12.158, lag_deg=90.001, edge_rise_deg=0.0016514, edge_fall_deg=0.0061086, edge_error_deg=0.0061086, offset_i_mv=0.010629, offset_q_mv=0.054519, swing_i_mvpp=481.99, swing_q_mvpp=482.01, tank_amp_v=1.1636, tank_amp_max_v=1.1637, envelope_drift_pct=-0.024096, stress_peak_v=1.626, stress_peak_ns=6.7921, stress_sw_v=1.626, stress_inj_v=1.5616, stress_cas_v=0.77501, stress_buf_v=1.3021, stress_bank_v=1.4153, stress_var_v=1.4649, stress_window_v=1.5406, mirror_margin_v=0.073846, cascode_margin_v=0.20065, bbgen_margin_v=0.69359, i_tail_i_ma=2.6882, i_tail_q_ma=2.6882, well_above_tail_v=0.21972 and 3 more |
| lo | ff_hot_rchigh code=15 tune=1 | f_ghz=2.0627, phase_error_deg=0.0057368, swing_mvpp=635.16, i_supply_ma=12.339, lag_deg=90.006, edge_rise_deg=0.0032856, edge_fall_deg=0.0096077, edge_error_deg=0.0096077, offset_i_mv=0.001381, offset_q_mv=0.03873, swing_i_mvpp=635.16, swing_q_mvpp=635.17, tank_amp_v=0.96817, tank_amp_max_v=0.96822, envelope_drift_pct=-0.073735, stress_peak_v=1.7107, stress_peak_ns=6.6401, stress_sw_v=1.5242, stress_inj_v=1.5242, stress_cas_v=0.72744, stress_buf_v=1.3284, stress_bank_v=1.7107, stress_var_v=1.6591, stress_window_v=1.7086, mirror_margin_v=0.087037, cascode_margin_v=0.48263, bbgen_margin_v=0.72838, i_tail_i_ma=2.6779, i_tail_q_ma=2.6779, well_above_tail_v=0.25163 and 3 more |
| lo | ff_cold_rchigh code=15 tune=1 | f_ghz=2.0605, phase_error_deg=0.0054987, swing_mvpp=637.26, i_supply_ma=12.549, lag_deg=90.005, edge_rise_deg=0.0022223, edge_fall_deg=0.01259, edge_error_deg=0.01259, offset_i_mv=-0.0041783, offset_q_mv=0.047245, swing_i_mvpp=637.26, swing_q_mvpp=637.29, tank_amp_v=1.0116, tank_amp_max_v=1.0116, envelope_drift_pct=0.12314, stress_peak_v=1.7129, stress_peak_ns=6.1521, stress_sw_v=1.5806, stress_inj_v=1.4787, stress_cas_v=0.79523, stress_buf_v=1.3675, stress_bank_v=1.7129, stress_var_v=1.6808, stress_window_v=1.7099, mirror_margin_v=0.068852, cascode_margin_v=0.67954, bbgen_margin_v=0.32556, i_tail_i_ma=2.6678, i_tail_q_ma=2.6678, well_above_tail_v=0.62045 and 3 more |
| lo | sf code=15 tune=1 | f_ghz=2.1578, phase_error_deg=0.0057634, swing_mvpp=551.35, i_supply_ma=12.265, lag_deg=90.006, edge_rise_deg=0.0032062, edge_fall_deg=0.011662, edge_error_deg=0.011662, offset_i_mv=-0.0027901, offset_q_mv=0.04349, swing_i_mvpp=551.35, swing_q_mvpp=551.37, tank_amp_v=1.087, tank_amp_max_v=1.0871, envelope_drift_pct=0.040573, stress_peak_v=1.5903, stress_peak_ns=7.0561, stress_sw_v=1.5903, stress_inj_v=1.4773, stress_cas_v=0.74356, stress_buf_v=1.3053, stress_bank_v=1.5633, stress_var_v=1.5684, stress_window_v=1.5599, mirror_margin_v=0.06971, cascode_margin_v=0.48075, bbgen_margin_v=0.45349, i_tail_i_ma=2.6528, i_tail_q_ma=2.6528, well_above_tail_v=0.4439 and 3 more |
| lo | fs code=15 tune=1 | f_ghz=2.1493, phase_error_deg=0.0035953, swing_mvpp=575.17, i_supply_ma=12.492, lag_deg=90.004, edge_rise_deg=0.002077, edge_fall_deg=0.0090986, edge_error_deg=0.0090986, offset_i_mv=0.0069289, offset_q_mv=0.060618, swing_i_mvpp=575.17, swing_q_mvpp=575.19, tank_amp_v=1.1152, tank_amp_max_v=1.1152, envelope_drift_pct=0.033286, stress_peak_v=1.6229, stress_peak_ns=7.0801, stress_sw_v=1.6229, stress_inj_v=1.5608, stress_cas_v=0.80564, stress_buf_v=1.3739, stress_bank_v=1.5668, stress_var_v=1.5794, stress_window_v=1.5627, mirror_margin_v=0.074631, cascode_margin_v=0.40966, bbgen_margin_v=0.52486, i_tail_i_ma=2.7182, i_tail_q_ma=2.7182, well_above_tail_v=0.43717 and 3 more |
| lo | ff_lowv_hot code=0 tune=0 | f_ghz=2.7957, phase_error_deg=0.011793, swing_mvpp=453.61, i_supply_ma=9.5938, lag_deg=90.012, edge_rise_deg=0.0058793, edge_fall_deg=0.021385, edge_error_deg=0.021385, offset_i_mv=-0.040698, offset_q_mv=-0.024831, swing_i_mvpp=453.61, swing_q_mvpp=453.61, tank_amp_v=0.83162, tank_amp_max_v=0.83164, envelope_drift_pct=0.014737, stress_peak_v=1.3695, stress_peak_ns=6.2041, stress_sw_v=1.3695, stress_inj_v=1.3695, stress_cas_v=0.68703, stress_buf_v=1.2223, stress_bank_v=1.1227, stress_var_v=0.62251, stress_window_v=1.3557, mirror_margin_v=0.071501, cascode_margin_v=0.26135, bbgen_margin_v=0.5982, i_tail_i_ma=1.3897, i_tail_q_ma=1.3897, well_above_tail_v=0.2493 and 3 more |
| lo | ss_cold_rclow code=0 tune=0 | the post of bench lo exited with 1: lo_post: window not settled: envelope of tq drifts by +1.05%, limit 1%; see build/sweep/crossings/spec/lo/ss_cold_rclow_code_0_tune_0/post.log |
| lo | ss_hot_rclow code=0 tune=0 | f_ghz=2.7734, phase_error_deg=0.014881, swing_mvpp=452.79, i_supply_ma=9.5734, lag_deg=90.015, edge_rise_deg=0.0096042, edge_fall_deg=0.024417, edge_error_deg=0.024417, offset_i_mv=-0.042115, offset_q_mv=-0.031509, swing_i_mvpp=452.8, swing_q_mvpp=452.79, tank_amp_v=0.88772, tank_amp_max_v=0.88772, envelope_drift_pct=0.052592, stress_peak_v=1.453, stress_peak_ns=6.6001, stress_sw_v=1.453, stress_inj_v=1.453, stress_cas_v=0.72816, stress_buf_v=1.2995, stress_bank_v=1.1457, stress_var_v=0.66431, stress_window_v=1.4351, mirror_margin_v=0.07257, cascode_margin_v=0.19961, bbgen_margin_v=0.67755, i_tail_i_ma=1.405, i_tail_q_ma=1.405, well_above_tail_v=0.22871 and 3 more |
| lo | ff_hot_rchigh code=0 tune=0 | f_ghz=2.6671, phase_error_deg=0.013225, swing_mvpp=622.79, i_supply_ma=9.7543, lag_deg=90.013, edge_rise_deg=0.00765, edge_fall_deg=0.022155, edge_error_deg=0.022155, offset_i_mv=-0.04779, offset_q_mv=-0.030598, swing_i_mvpp=622.79, swing_q_mvpp=622.8, tank_amp_v=0.82755, tank_amp_max_v=0.8276, envelope_drift_pct=-0.022846, stress_peak_v=1.4508, stress_peak_ns=7.5841, stress_sw_v=1.4508, stress_inj_v=1.4508, stress_cas_v=0.68674, stress_buf_v=1.3286, stress_bank_v=1.3083, stress_var_v=0.71321, stress_window_v=1.4463, mirror_margin_v=0.085915, cascode_margin_v=0.50612, bbgen_margin_v=0.6911, i_tail_i_ma=1.3887, i_tail_q_ma=1.3887, well_above_tail_v=0.25472 and 3 more |
| lo | ff_cold_rchigh code=0 tune=0 | f_ghz=2.6594, phase_error_deg=0.014693, swing_mvpp=630.28, i_supply_ma=9.9773, lag_deg=90.015, edge_rise_deg=0.0043616, edge_fall_deg=0.021687, edge_error_deg=0.021687, offset_i_mv=-0.056474, offset_q_mv=-0.032383, swing_i_mvpp=630.28, swing_q_mvpp=630.31, tank_amp_v=0.84567, tank_amp_max_v=0.84569, envelope_drift_pct=0.035358, stress_peak_v=1.4245, stress_peak_ns=7.4201, stress_sw_v=1.4245, stress_inj_v=1.4145, stress_cas_v=0.77375, stress_buf_v=1.3686, stress_bank_v=1.3212, stress_var_v=0.73254, stress_window_v=1.4048, mirror_margin_v=0.068583, cascode_margin_v=0.68463, bbgen_margin_v=0.30453, i_tail_i_ma=1.3872, i_tail_q_ma=1.3872, well_above_tail_v=0.62478 and 3 more |
| lo | sf code=0 tune=0 | f_ghz=2.7372, phase_error_deg=0.015945, swing_mvpp=534.28, i_supply_ma=9.7087, lag_deg=90.016, edge_rise_deg=0.0095941, edge_fall_deg=0.025887, edge_error_deg=0.025887, offset_i_mv=-0.04878, offset_q_mv=-0.026292, swing_i_mvpp=534.28, swing_q_mvpp=534.29, tank_amp_v=0.86494, tank_amp_max_v=0.86496, envelope_drift_pct=0.033117, stress_peak_v=1.3947, stress_peak_ns=7.2263, stress_sw_v=1.3947, stress_inj_v=1.3947, stress_cas_v=0.70698, stress_buf_v=1.3045, stress_bank_v=1.2349, stress_var_v=0.69478, stress_window_v=1.3853, mirror_margin_v=0.06873, cascode_margin_v=0.48048, bbgen_margin_v=0.43766, i_tail_i_ma=1.3802, i_tail_q_ma=1.3802, well_above_tail_v=0.44921 and 3 more |
| lo | fs code=0 tune=0 | f_ghz=2.6952, phase_error_deg=0.016274, swing_mvpp=554.97, i_supply_ma=9.8708, lag_deg=90.016, edge_rise_deg=0.010346, edge_fall_deg=0.027644, edge_error_deg=0.027644, offset_i_mv=-0.05274, offset_q_mv=-0.036559, swing_i_mvpp=554.97, swing_q_mvpp=554.97, tank_amp_v=0.88045, tank_amp_max_v=0.88047, envelope_drift_pct=0.031767, stress_peak_v=1.4765, stress_peak_ns=7.1351, stress_sw_v=1.4765, stress_inj_v=1.4765, stress_cas_v=0.76865, stress_buf_v=1.372, stress_bank_v=1.2376, stress_var_v=0.70509, stress_window_v=1.4634, mirror_margin_v=0.07504, cascode_margin_v=0.40781, bbgen_margin_v=0.51022, i_tail_i_ma=1.4161, i_tail_q_ma=1.4161, well_above_tail_v=0.44299 and 3 more |
| startup | ff_lowv_hot code=15 tune=1 | t90_ns=3.7834, amp_final_v=1.1101, loop_gain=2.7491, growth_per_ns=1.9944, tank_r_ohm=685.17, tank_q=6.0936, tank_f_ghz=2.2116 |
| startup | ss_cold_rclow code=15 tune=1 | t90_ns=2.9847, amp_final_v=1.2276, loop_gain=3.5808, growth_per_ns=2.9172, tank_r_ohm=685.24, tank_q=6.1215, tank_f_ghz=2.2026 |
| startup | ss_hot_rclow code=15 tune=1 | t90_ns=3.4555, amp_final_v=1.17, loop_gain=2.8634, growth_per_ns=2.1778, tank_r_ohm=669.67, tank_q=5.9497, tank_f_ghz=2.2133 |
| startup | ff_hot_rchigh code=15 tune=1 | t90_ns=4.3292, amp_final_v=0.96983, loop_gain=2.5635, growth_per_ns=1.7654, tank_r_ohm=582.62, tank_q=5.6392, tank_f_ghz=2.0268 |
| startup | ff_cold_rchigh code=15 tune=1 | t90_ns=3.4144, amp_final_v=1.0144, loop_gain=3.2877, growth_per_ns=2.5146, tank_r_ohm=593.93, tank_q=5.7717, tank_f_ghz=2.0194 |
| startup | sf code=15 tune=1 | t90_ns=3.6082, amp_final_v=1.091, loop_gain=3.0334, growth_per_ns=2.2875, tank_r_ohm=634.55, tank_q=5.9005, tank_f_ghz=2.1129 |
| startup | fs code=15 tune=1 | t90_ns=3.5088, amp_final_v=1.119, loop_gain=3.0665, growth_per_ns=2.338, tank_r_ohm=626.01, tank_q=5.8436, tank_f_ghz=2.1044 |
| body | ff_lowv_hot code=15 tune=0.5 | i_body_ua=0.30098, i_body_i_ua=0.15049, i_body_q_ua=0.15049, well_above_tail_v=0.23926, bbgen_headroom_v=0.71712, tank_amp_v=1.1376, envelope_drift_pct=0.077086, well_drift_mv=0.29312 |
| body | ss_cold_rclow code=15 tune=0.5 | i_body_ua=0.22727, i_body_i_ua=0.11363, i_body_q_ua=0.11364, well_above_tail_v=0.58811, bbgen_headroom_v=0.33022, tank_amp_v=1.2714, envelope_drift_pct=0.16156, well_drift_mv=0.2416 |
| body | ss_hot_rclow code=15 tune=0.5 | i_body_ua=0.23752, i_body_i_ua=0.11876, i_body_q_ua=0.11876, well_above_tail_v=0.21869, bbgen_headroom_v=0.78663, tank_amp_v=1.2004, envelope_drift_pct=0.12498, well_drift_mv=0.23179 |
| body | ff_hot_rchigh code=15 tune=0.5 | i_body_ua=0.31183, i_body_i_ua=0.15591, i_body_q_ua=0.15591, well_above_tail_v=0.25186, bbgen_headroom_v=0.83135, tank_amp_v=0.99322, envelope_drift_pct=0.034835, well_drift_mv=0.28285 |
| body | ff_cold_rchigh code=15 tune=0.5 | i_body_ua=0.3225, i_body_i_ua=0.16125, i_body_q_ua=0.16125, well_above_tail_v=0.62017, bbgen_headroom_v=0.39388, tank_amp_v=1.0567, envelope_drift_pct=0.10644, well_drift_mv=0.36924 |
| body | sf code=15 tune=0.5 | i_body_ua=0.26905, i_body_i_ua=0.13452, i_body_q_ua=0.13452, well_above_tail_v=0.44349, bbgen_headroom_v=0.53008, tank_amp_v=1.1296, envelope_drift_pct=0.10836, well_drift_mv=0.28541 |
| body | fs code=15 tune=0.5 | i_body_ua=0.27541, i_body_i_ua=0.1377, i_body_q_ua=0.13771, well_above_tail_v=0.43604, bbgen_headroom_v=0.60416, tank_amp_v=1.1609, envelope_drift_pct=0.10195, well_drift_mv=0.30291 |
