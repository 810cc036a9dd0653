# Crossings

This record is written by `scripts/crossings_doc.tcl` from the last `make crossings` run, which ran `signoff sim sweeps/crossings.toml lo startup body` with the extracted core at the seven corners that CI leaves out. Each row holds the specification's limit at the ends of the code and tune range. Failures are listed as they came. The status column is copied from signoff's own table, which reads "on the schematic" for these runs, although the configuration gives the core its layout, so that signoff simulates the core from its netlist as extracted by Magic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f_bottom | at most 2.35 | 2.2687 | GHz | ff_lowv_hot code=15 tune=1 | 2.0697 | 2.2687 | met on the schematic |
| f_top | at least 2.53 | 2.69 | GHz | ff_cold_rchigh code=0 tune=0 | 2.69 | 2.8221 | met on the schematic |
| quad_error | at most 3 | 0.042504 | deg | ss_cold_rclow code=0 tune=0 | 0.020343 | 0.042504 | met on the schematic |
| swing | at least 400 | 764.25 | mVpp | ff_lowv_hot code=15 tune=1 | 764.25 | 973.36 | met on the schematic |
| startup | at most 100 | 4.1609 | ns | ff_hot_rchigh code=15 tune=1 | 2.9547 | 4.1609 | met on the schematic |
| loop_gain | at least 2 | 2.6349 |  | ff_hot_rchigh code=15 tune=1 | 2.6349 | 3.5923 | met on the schematic |
| body_current | at most 2 | 0.32246 | uA | ff_cold_rchigh code=15 tune=0.5 | 0.22756 | 0.32246 | met on the schematic |
| device_stress | at most 2 | 1.4655 | V | fs code=0 tune=0 | 1.3549 | 1.4655 | met on the schematic |
| mirror_saturation | at least 0 | 0.054896 | V | ss_cold_rclow code=15 tune=1 | 0.054896 | 0.086463 | met on the schematic |

## Every run

| Bench | Corner and point | Figures, or why the run failed |
|---|---|---|
| lo | ff_lowv_hot code=15 tune=1 | f_ghz=2.2687, phase_error_deg=0.011735, swing_mvpp=764.25, i_supply_ma=9.3277, lag_deg=89.988, edge_rise_deg=-0.046609, edge_fall_deg=0.023308, edge_error_deg=0.046609, offset_i_mv=0.15111, offset_q_mv=0.62115, swing_i_mvpp=764.25, swing_q_mvpp=764.27, tank_amp_v=1.1124, tank_amp_max_v=1.1124, envelope_drift_pct=0.084827, stress_peak_v=1.5464, stress_peak_ns=6.7641, stress_sw_v=1.5464, stress_inj_v=1.4777, stress_cas_v=0.72872, stress_buf_v=1.1907, stress_bank_v=1.4051, stress_var_v=1.4394, stress_window_v=1.4976, mirror_margin_v=0.072627, cascode_margin_v=0.27432, bbgen_margin_v=0.60171, i_tail_i_ma=2.6673, i_tail_q_ma=2.6673, well_above_tail_v=0.2433 and 3 more |
| lo | ss_cold_rclow code=15 tune=1 | f_ghz=2.2627, phase_error_deg=0.0071849, swing_mvpp=786.34, i_supply_ma=9.5325, lag_deg=89.993, edge_rise_deg=-0.041051, edge_fall_deg=0.023306, edge_error_deg=0.041051, offset_i_mv=0.2153, offset_q_mv=0.78273, swing_i_mvpp=786.34, swing_q_mvpp=786.37, tank_amp_v=1.2533, tank_amp_max_v=1.2536, envelope_drift_pct=0.26537, stress_peak_v=1.6889, stress_peak_ns=6.3361, stress_sw_v=1.6889, stress_inj_v=1.5022, stress_cas_v=0.82148, stress_buf_v=1.3139, stress_bank_v=1.4218, stress_var_v=1.4784, stress_window_v=1.6198, mirror_margin_v=0.054896, cascode_margin_v=0.4222, bbgen_margin_v=0.2678, i_tail_i_ma=2.6981, i_tail_q_ma=2.6981, well_above_tail_v=0.59086 and 3 more |
| lo | ss_hot_rclow code=15 tune=1 | f_ghz=2.2651, phase_error_deg=0.013825, swing_mvpp=770.84, i_supply_ma=9.3493, lag_deg=89.986, edge_rise_deg=-0.040217, edge_fall_deg=0.011152, edge_error_deg=0.040217, offset_i_mv=0.25467, offset_q_mv=0.75666, swing_i_mvpp=770.84, swing_q_mvpp=770.87, tank_amp_v=1.1916, tank_amp_max_v=1.1917, envelope_drift_pct=0.14734, stress_peak_v=1.646, stress_peak_ns=6.7721, stress_sw_v=1.646, stress_inj_v=1.5571, stress_cas_v=0.7743, stress_buf_v=1.2678, stress_bank_v=1.4206, stress_var_v=1.4704, stress_window_v=1.5702, mirror_margin_v=0.072865, cascode_margin_v=0.21215, bbgen_margin_v=0.68366, i_tail_i_ma=2.6882, i_tail_q_ma=2.6882, well_above_tail_v=0.21919 and 3 more |
| lo | ff_hot_rchigh code=15 tune=1 | f_ghz=2.0708, phase_error_deg=0.013886, swing_mvpp=970.42, i_supply_ma=9.3949, lag_deg=89.986, edge_rise_deg=-0.038157, edge_fall_deg=0.011903, edge_error_deg=0.038157, offset_i_mv=0.093156, offset_q_mv=0.49781, swing_i_mvpp=970.42, swing_q_mvpp=970.45, tank_amp_v=0.98086, tank_amp_max_v=0.98086, envelope_drift_pct=0.057711, stress_peak_v=1.7134, stress_peak_ns=6.6241, stress_sw_v=1.5366, stress_inj_v=1.5153, stress_cas_v=0.72691, stress_buf_v=1.2984, stress_bank_v=1.7134, stress_var_v=1.6629, stress_window_v=1.7118, mirror_margin_v=0.086463, cascode_margin_v=0.49755, bbgen_margin_v=0.71156, i_tail_i_ma=2.6773, i_tail_q_ma=2.6773, well_above_tail_v=0.25405 and 3 more |
| lo | ff_cold_rchigh code=15 tune=1 | f_ghz=2.0697, phase_error_deg=0.021719, swing_mvpp=973.36, i_supply_ma=9.5249, lag_deg=89.978, edge_rise_deg=-0.060419, edge_fall_deg=0.019826, edge_error_deg=0.060419, offset_i_mv=0.13442, offset_q_mv=0.58563, swing_i_mvpp=973.36, swing_q_mvpp=973.4, tank_amp_v=1.0318, tank_amp_max_v=1.0319, envelope_drift_pct=0.20661, stress_peak_v=1.7167, stress_peak_ns=6.1321, stress_sw_v=1.5941, stress_inj_v=1.4481, stress_cas_v=0.83401, stress_buf_v=1.3483, stress_bank_v=1.7167, stress_var_v=1.6842, stress_window_v=1.7146, mirror_margin_v=0.068523, cascode_margin_v=0.71578, bbgen_margin_v=0.28812, i_tail_i_ma=2.6704, i_tail_q_ma=2.6704, well_above_tail_v=0.62171 and 3 more |
| lo | sf code=15 tune=1 | f_ghz=2.1669, phase_error_deg=0.019723, swing_mvpp=854.6, i_supply_ma=9.3584, lag_deg=89.98, edge_rise_deg=-0.051576, edge_fall_deg=0.013819, edge_error_deg=0.051576, offset_i_mv=0.07825, offset_q_mv=0.53875, swing_i_mvpp=854.6, swing_q_mvpp=854.63, tank_amp_v=1.1103, tank_amp_max_v=1.1103, envelope_drift_pct=0.16722, stress_peak_v=1.6093, stress_peak_ns=7.0401, stress_sw_v=1.6093, stress_inj_v=1.4703, stress_cas_v=0.74335, stress_buf_v=1.2785, stress_bank_v=1.5685, stress_var_v=1.5733, stress_window_v=1.5657, mirror_margin_v=0.06913, cascode_margin_v=0.49353, bbgen_margin_v=0.44011, i_tail_i_ma=2.6536, i_tail_q_ma=2.6536, well_above_tail_v=0.44495 and 3 more |
| lo | fs code=15 tune=1 | f_ghz=2.1585, phase_error_deg=0.018644, swing_mvpp=900.04, i_supply_ma=9.5417, lag_deg=89.981, edge_rise_deg=-0.050312, edge_fall_deg=0.01271, edge_error_deg=0.050312, offset_i_mv=0.2114, offset_q_mv=0.76035, swing_i_mvpp=900.04, swing_q_mvpp=900.07, tank_amp_v=1.1404, tank_amp_max_v=1.1405, envelope_drift_pct=0.15643, stress_peak_v=1.6423, stress_peak_ns=7.0601, stress_sw_v=1.6423, stress_inj_v=1.5531, stress_cas_v=0.80539, stress_buf_v=1.3462, stress_bank_v=1.5724, stress_var_v=1.5846, stress_window_v=1.5874, mirror_margin_v=0.074251, cascode_margin_v=0.42416, bbgen_margin_v=0.51022, i_tail_i_ma=2.7188, i_tail_q_ma=2.7188, well_above_tail_v=0.4377 and 3 more |
| lo | ff_lowv_hot code=0 tune=0 | f_ghz=2.8221, phase_error_deg=0.020778, swing_mvpp=724.5, i_supply_ma=6.7591, lag_deg=89.979, edge_rise_deg=-0.05489, edge_fall_deg=0.013423, edge_error_deg=0.05489, offset_i_mv=0.44667, offset_q_mv=0.70549, swing_i_mvpp=724.5, swing_q_mvpp=724.53, tank_amp_v=0.84741, tank_amp_max_v=0.84757, envelope_drift_pct=0.057346, stress_peak_v=1.3549, stress_peak_ns=6.6921, stress_sw_v=1.3549, stress_inj_v=1.3549, stress_cas_v=0.68649, stress_buf_v=1.1939, stress_bank_v=1.1219, stress_var_v=0.6244, stress_window_v=1.3465, mirror_margin_v=0.071182, cascode_margin_v=0.27918, bbgen_margin_v=0.57893, i_tail_i_ma=1.3901, i_tail_q_ma=1.3901, well_above_tail_v=0.2509 and 3 more |
| lo | ss_cold_rclow code=0 tune=0 | f_ghz=2.7851, phase_error_deg=0.042504, swing_mvpp=756.05, i_supply_ma=6.9366, lag_deg=89.957, edge_rise_deg=-0.085077, edge_fall_deg=-0.00101, edge_error_deg=0.085077, offset_i_mv=0.63641, offset_q_mv=0.92484, swing_i_mvpp=756.05, swing_q_mvpp=756.07, tank_amp_v=0.92166, tank_amp_max_v=0.92195, envelope_drift_pct=0.11262, stress_peak_v=1.3952, stress_peak_ns=3.9801, stress_sw_v=1.3952, stress_inj_v=1.3952, stress_cas_v=0.78851, stress_buf_v=1.3134, stress_bank_v=1.1544, stress_var_v=0.67778, stress_window_v=1.3817, mirror_margin_v=0.055938, cascode_margin_v=0.40143, bbgen_margin_v=0.26543, i_tail_i_ma=1.4136, i_tail_q_ma=1.4136, well_above_tail_v=0.60277 and 3 more |
| lo | ss_hot_rclow code=0 tune=0 | f_ghz=2.7972, phase_error_deg=0.031631, swing_mvpp=735.07, i_supply_ma=6.7734, lag_deg=89.968, edge_rise_deg=-0.063453, edge_fall_deg=-0.0010705, edge_error_deg=0.063453, offset_i_mv=0.60802, offset_q_mv=0.81951, swing_i_mvpp=735.07, swing_q_mvpp=735.1, tank_amp_v=0.91074, tank_amp_max_v=0.91095, envelope_drift_pct=0.10123, stress_peak_v=1.4457, stress_peak_ns=7.0961, stress_sw_v=1.4457, stress_inj_v=1.4457, stress_cas_v=0.72784, stress_buf_v=1.2679, stress_bank_v=1.1443, stress_var_v=0.6674, stress_window_v=1.4362, mirror_margin_v=0.072185, cascode_margin_v=0.21053, bbgen_margin_v=0.66712, i_tail_i_ma=1.4054, i_tail_q_ma=1.4054, well_above_tail_v=0.22845 and 3 more |
| lo | ff_hot_rchigh code=0 tune=0 | f_ghz=2.6964, phase_error_deg=0.020343, swing_mvpp=952.83, i_supply_ma=6.8132, lag_deg=89.98, edge_rise_deg=-0.061343, edge_fall_deg=0.020733, edge_error_deg=0.061343, offset_i_mv=0.42667, offset_q_mv=0.69947, swing_i_mvpp=952.83, swing_q_mvpp=952.87, tank_amp_v=0.84918, tank_amp_max_v=0.84937, envelope_drift_pct=0.038419, stress_peak_v=1.4402, stress_peak_ns=8.0761, stress_sw_v=1.4402, stress_inj_v=1.4402, stress_cas_v=0.68648, stress_buf_v=1.3026, stress_bank_v=1.3124, stress_var_v=0.72251, stress_window_v=1.4379, mirror_margin_v=0.085586, cascode_margin_v=0.52567, bbgen_margin_v=0.6706, i_tail_i_ma=1.3887, i_tail_q_ma=1.3887, well_above_tail_v=0.25589 and 3 more |
| lo | ff_cold_rchigh code=0 tune=0 | f_ghz=2.69, phase_error_deg=0.031441, swing_mvpp=960, i_supply_ma=6.9521, lag_deg=89.969, edge_rise_deg=-0.09107, edge_fall_deg=0.02826, edge_error_deg=0.09107, offset_i_mv=0.43427, offset_q_mv=0.75557, swing_i_mvpp=960, swing_q_mvpp=960.03, tank_amp_v=0.87287, tank_amp_max_v=0.87308, envelope_drift_pct=0.068762, stress_peak_v=1.4491, stress_peak_ns=4.8441, stress_sw_v=1.4491, stress_inj_v=1.3841, stress_cas_v=0.81722, stress_buf_v=1.3509, stress_bank_v=1.3221, stress_var_v=0.7477, stress_window_v=1.4126, mirror_margin_v=0.06846, cascode_margin_v=0.72378, bbgen_margin_v=0.26504, i_tail_i_ma=1.3881, i_tail_q_ma=1.3881, well_above_tail_v=0.62497 and 3 more |
| lo | sf code=0 tune=0 | f_ghz=2.7643, phase_error_deg=0.034283, swing_mvpp=831.93, i_supply_ma=6.8041, lag_deg=89.966, edge_rise_deg=-0.082672, edge_fall_deg=0.015073, edge_error_deg=0.082672, offset_i_mv=0.3691, offset_q_mv=0.69635, swing_i_mvpp=831.93, swing_q_mvpp=831.97, tank_amp_v=0.88652, tank_amp_max_v=0.88675, envelope_drift_pct=0.075667, stress_peak_v=1.3925, stress_peak_ns=4.7441, stress_sw_v=1.3925, stress_inj_v=1.3847, stress_cas_v=0.70676, stress_buf_v=1.2786, stress_bank_v=1.2344, stress_var_v=0.69874, stress_window_v=1.3809, mirror_margin_v=0.068535, cascode_margin_v=0.49537, bbgen_margin_v=0.42209, i_tail_i_ma=1.3807, i_tail_q_ma=1.3807, well_above_tail_v=0.44993 and 3 more |
| lo | fs code=0 tune=0 | f_ghz=2.7207, phase_error_deg=0.03213, swing_mvpp=873.26, i_supply_ma=6.9258, lag_deg=89.968, edge_rise_deg=-0.073161, edge_fall_deg=0.007943, edge_error_deg=0.073161, offset_i_mv=0.69809, offset_q_mv=0.91721, swing_i_mvpp=873.26, swing_q_mvpp=873.29, tank_amp_v=0.90344, tank_amp_max_v=0.90369, envelope_drift_pct=0.070044, stress_peak_v=1.4655, stress_peak_ns=4.424, stress_sw_v=1.4655, stress_inj_v=1.4655, stress_cas_v=0.76851, stress_buf_v=1.3453, stress_bank_v=1.2359, stress_var_v=0.70812, stress_window_v=1.4585, mirror_margin_v=0.074841, cascode_margin_v=0.42439, bbgen_margin_v=0.49337, i_tail_i_ma=1.4165, i_tail_q_ma=1.4165, well_above_tail_v=0.4433 and 3 more |
| startup | ff_lowv_hot code=15 tune=1 | t90_ns=3.6738, amp_final_v=1.1169, loop_gain=2.8128, growth_per_ns=2.1087, tank_r_ohm=680.22, tank_q=6.0082, tank_f_ghz=2.2247 |
| startup | ss_cold_rclow code=15 tune=1 | t90_ns=2.9547, amp_final_v=1.259, loop_gain=3.5923, growth_per_ns=2.9879, tank_r_ohm=680.3, tank_q=6.0375, tank_f_ghz=2.2151 |
| startup | ss_hot_rclow code=15 tune=1 | t90_ns=3.3701, amp_final_v=1.1993, loop_gain=2.9151, growth_per_ns=2.2818, tank_r_ohm=665.05, tank_q=5.8695, tank_f_ghz=2.2261 |
| startup | ff_hot_rchigh code=15 tune=1 | t90_ns=4.1609, amp_final_v=0.98351, loop_gain=2.6349, growth_per_ns=1.8755, tank_r_ohm=580.97, tank_q=5.5842, tank_f_ghz=2.0391 |
| startup | ff_cold_rchigh code=15 tune=1 | t90_ns=3.1901, amp_final_v=1.0345, loop_gain=3.5661, growth_per_ns=2.8669, tank_r_ohm=591.98, tank_q=5.7127, tank_f_ghz=2.0315 |
| startup | sf code=15 tune=1 | t90_ns=3.5777, amp_final_v=1.1147, loop_gain=3.0337, growth_per_ns=2.3295, tank_r_ohm=631.24, tank_q=5.8293, tank_f_ghz=2.1254 |
| startup | fs code=15 tune=1 | t90_ns=3.4743, amp_final_v=1.1448, loop_gain=3.0879, growth_per_ns=2.4048, tank_r_ohm=622.79, tank_q=5.7737, tank_f_ghz=2.1168 |
| body | ff_lowv_hot code=15 tune=0.5 | i_body_ua=0.30121, i_body_i_ua=0.1506, i_body_q_ua=0.15061, well_above_tail_v=0.24315, bbgen_headroom_v=0.70221, tank_amp_v=1.1415, envelope_drift_pct=0.11416, well_drift_mv=0.26696 |
| body | ss_cold_rclow code=15 tune=0.5 | i_body_ua=0.22756, i_body_i_ua=0.11378, i_body_q_ua=0.11378, well_above_tail_v=0.5885, bbgen_headroom_v=0.31979, tank_amp_v=1.3013, envelope_drift_pct=0.15071, well_drift_mv=0.25235 |
| body | ss_hot_rclow code=15 tune=0.5 | i_body_ua=0.23771, i_body_i_ua=0.11886, i_body_q_ua=0.11886, well_above_tail_v=0.21829, bbgen_headroom_v=0.7737, tank_amp_v=1.2285, envelope_drift_pct=0.17877, well_drift_mv=0.20562 |
| body | ff_hot_rchigh code=15 tune=0.5 | i_body_ua=0.31187, i_body_i_ua=0.15593, i_body_q_ua=0.15593, well_above_tail_v=0.25432, bbgen_headroom_v=0.81318, tank_amp_v=1.0041, envelope_drift_pct=0.086359, well_drift_mv=0.25256 |
| body | ff_cold_rchigh code=15 tune=0.5 | i_body_ua=0.32246, i_body_i_ua=0.16123, i_body_q_ua=0.16123, well_above_tail_v=0.62153, bbgen_headroom_v=0.35431, tank_amp_v=1.0757, envelope_drift_pct=0.1031, well_drift_mv=0.35485 |
| body | sf code=15 tune=0.5 | i_body_ua=0.2692, i_body_i_ua=0.1346, i_body_q_ua=0.1346, well_above_tail_v=0.44462, bbgen_headroom_v=0.51382, tank_amp_v=1.1519, envelope_drift_pct=0.13559, well_drift_mv=0.26955 |
| body | fs code=15 tune=0.5 | i_body_ua=0.2756, i_body_i_ua=0.1378, i_body_q_ua=0.1378, well_above_tail_v=0.43672, bbgen_headroom_v=0.58684, tank_amp_v=1.1855, envelope_drift_pct=0.13019, well_drift_mv=0.28237 |
