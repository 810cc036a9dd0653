# Crossings

This record is written by `scripts/crossings_doc.tcl` from the last `make crossings` run, which ran `signoff sim sweeps/crossings.toml lo startup body` with the extracted core at the seven corners that CI leaves out. Each row holds the specification's limit at the ends of the code and tune range. Failures are listed as they came. The status column is copied from signoff's own table, which reads "on the schematic" for these runs, although the configuration gives the core its layout, so that signoff simulates the core from its netlist as extracted by Magic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f_bottom | at most 2.35 | 2.291 | GHz | ss_hot_rclow code=15 tune=1 | 2.0353 | 2.291 | met on the schematic |
| f_top | at least 2.53 | 2.7494 | GHz | ff_hot_rchigh code=0 tune=0 | 2.7494 | 2.9801 | met on the schematic |
| quad_error | at most 3 | 0.0078452 | deg | ss_cold_rclow code=0 tune=0 | 0.00073226 | 0.0078452 | met on the schematic |
| swing | at least 400 | 598.98 | mVpp | ss_hot_rclow code=15 tune=1 | 598.98 | 861.54 | met on the schematic |
| startup | at most 100 | 33.295 | ns | ff_hot_rchigh code=15 tune=1 | 7.4221 | 33.295 | met on the schematic |
| body_current | at most 2 |  | uA |  |  |  | not measured |
| device_stress | at most 2 | 1.4912 | V | ss_hot_rclow code=0 tune=0 | 1.3612 | 1.4912 | met on the schematic |
| mirror_saturation | at least 0 | 0.021192 | V | ss_cold_rclow code=15 tune=1 | 0.021192 | 0.038811 | met on the schematic |

## Every run

| Bench | Corner and point | Figures, or why the run failed |
|---|---|---|
| lo | ff_lowv_hot code=15 tune=1 | f_ghz=2.2854, phase_error_deg=0.0016721, swing_mvpp=607.16, i_supply_ma=8.6467, lag_deg=90.002, swing_i_mvpp=607.16, swing_q_mvpp=607.18, tank_amp_v=0.51742, tank_amp_max_v=0.51744, envelope_drift_pct=0.052332, stress_peak_v=1.3911, stress_sw_v=1.226, stress_inj_v=1.226, stress_cas_v=0.72181, stress_buf_v=1.2259, stress_bank_v=1.3911, stress_var_v=1.1949, mirror_margin_v=0.024854, cascode_margin_v=0.23732, well_above_tail_v=0.35923, tail_v=0.62586, bbgen_headroom_v=0.62961, well_drift_mv=0.22069 |
| lo | ss_cold_rclow code=15 tune=1 | f_ghz=2.2901, phase_error_deg=0.0038539, swing_mvpp=657.99, i_supply_ma=8.87, lag_deg=90.004, swing_i_mvpp=657.99, swing_q_mvpp=658.02, tank_amp_v=0.66033, tank_amp_max_v=0.66036, envelope_drift_pct=0.21703, stress_peak_v=1.4123, stress_sw_v=1.2583, stress_inj_v=1.2583, stress_cas_v=0.81222, stress_buf_v=1.3382, stress_bank_v=1.4123, stress_var_v=1.2278, mirror_margin_v=0.021192, cascode_margin_v=0.37287, well_above_tail_v=0.69011, tail_v=0.63635, bbgen_headroom_v=0.28344, well_drift_mv=0.64354 |
| lo | ss_hot_rclow code=15 tune=1 | f_ghz=2.291, phase_error_deg=0.0028334, swing_mvpp=598.98, i_supply_ma=8.6719, lag_deg=90.003, swing_i_mvpp=598.98, swing_q_mvpp=599.01, tank_amp_v=0.5518, tank_amp_max_v=0.5518, envelope_drift_pct=0.12201, stress_peak_v=1.4006, stress_sw_v=1.3135, stress_inj_v=1.3135, stress_cas_v=0.76065, stress_buf_v=1.3025, stress_bank_v=1.4006, stress_var_v=1.2012, mirror_margin_v=0.02329, cascode_margin_v=0.14869, well_above_tail_v=0.35305, tail_v=0.54517, bbgen_headroom_v=0.71552, well_drift_mv=0.3554 |
| lo | ff_hot_rchigh code=15 tune=1 | f_ghz=2.0354, phase_error_deg=0.0019476, swing_mvpp=647.52, i_supply_ma=8.7045, lag_deg=90.002, swing_i_mvpp=647.52, swing_q_mvpp=647.56, tank_amp_v=0.3357, tank_amp_max_v=0.33573, envelope_drift_pct=-0.080451, stress_peak_v=1.6904, stress_sw_v=1.2292, stress_inj_v=1.2292, stress_cas_v=0.7214, stress_buf_v=1.3168, stress_bank_v=1.6904, stress_var_v=1.4034, mirror_margin_v=0.038811, cascode_margin_v=0.49791, well_above_tail_v=0.36375, tail_v=0.90121, bbgen_headroom_v=0.71161, well_drift_mv=0.09832 |
| lo | ff_cold_rchigh code=15 tune=1 | f_ghz=2.0353, phase_error_deg=0.0010887, swing_mvpp=861.54, i_supply_ma=8.8369, lag_deg=90.001, swing_i_mvpp=861.54, swing_q_mvpp=861.57, tank_amp_v=0.51352, tank_amp_max_v=0.51352, envelope_drift_pct=0.13662, stress_peak_v=1.7153, stress_sw_v=1.1923, stress_inj_v=1.1923, stress_cas_v=0.82612, stress_buf_v=1.3829, stress_bank_v=1.7153, stress_var_v=1.4497, mirror_margin_v=0.034778, cascode_margin_v=0.72832, well_above_tail_v=0.69932, tail_v=0.99903, bbgen_headroom_v=0.26957, well_drift_mv=0.37759 |
| lo | sf code=15 tune=1 | f_ghz=2.1568, phase_error_deg=0.00257, swing_mvpp=723.23, i_supply_ma=8.6874, lag_deg=90.003, swing_i_mvpp=723.23, swing_q_mvpp=723.27, tank_amp_v=0.52391, tank_amp_max_v=0.52392, envelope_drift_pct=0.1292, stress_peak_v=1.5553, stress_sw_v=1.2241, stress_inj_v=1.2241, stress_cas_v=0.73569, stress_buf_v=1.3158, stress_bank_v=1.5553, stress_var_v=1.3222, mirror_margin_v=0.028486, cascode_margin_v=0.46889, well_above_tail_v=0.54166, tail_v=0.7965, bbgen_headroom_v=0.45337, well_drift_mv=0.29842 |
| lo | fs code=15 tune=1 | f_ghz=2.1564, phase_error_deg=0.0033279, swing_mvpp=734.38, i_supply_ma=8.8433, lag_deg=90.003, swing_i_mvpp=734.38, swing_q_mvpp=734.42, tank_amp_v=0.5348, tank_amp_max_v=0.5348, envelope_drift_pct=0.11477, stress_peak_v=1.5551, stress_sw_v=1.3037, stress_inj_v=1.3037, stress_cas_v=0.79718, stress_buf_v=1.3834, stress_bank_v=1.5551, stress_var_v=1.3275, mirror_margin_v=0.033492, cascode_margin_v=0.38925, well_above_tail_v=0.5442, tail_v=0.72228, bbgen_headroom_v=0.52694, well_drift_mv=0.39994 |
| lo | ff_lowv_hot code=0 tune=0 | f_ghz=2.9801, phase_error_deg=0.0044401, swing_mvpp=778.09, i_supply_ma=8.6808, lag_deg=89.996, swing_i_mvpp=778.09, swing_q_mvpp=778.1, tank_amp_v=1.0658, tank_amp_max_v=1.0658, envelope_drift_pct=0.14296, stress_peak_v=1.4115, stress_sw_v=1.4115, stress_inj_v=1.4115, stress_cas_v=0.72111, stress_buf_v=1.2131, stress_bank_v=1.2075, stress_var_v=0.71782, mirror_margin_v=0.025273, cascode_margin_v=0.30434, well_above_tail_v=0.3493, tail_v=0.6933, bbgen_headroom_v=0.56237, well_drift_mv=0.5168 |
| lo | ss_cold_rclow code=0 tune=0 | f_ghz=2.9737, phase_error_deg=0.0078452, swing_mvpp=806.82, i_supply_ma=8.9318, lag_deg=89.992, swing_i_mvpp=806.82, swing_q_mvpp=806.87, tank_amp_v=1.1583, tank_amp_max_v=1.1583, envelope_drift_pct=0.26066, stress_peak_v=1.4126, stress_sw_v=1.4126, stress_inj_v=1.4126, stress_cas_v=0.81194, stress_buf_v=1.3192, stress_bank_v=1.2344, stress_var_v=0.7729, mirror_margin_v=0.020971, cascode_margin_v=0.46103, well_above_tail_v=0.67466, tail_v=0.7245, bbgen_headroom_v=0.20128, well_drift_mv=0.91029 |
| lo | ss_hot_rclow code=0 tune=0 | f_ghz=2.9714, phase_error_deg=0.0052775, swing_mvpp=782.71, i_supply_ma=8.7199, lag_deg=89.995, swing_i_mvpp=782.71, swing_q_mvpp=782.75, tank_amp_v=1.1367, tank_amp_max_v=1.1367, envelope_drift_pct=0.20557, stress_peak_v=1.4912, stress_sw_v=1.4912, stress_inj_v=1.4912, stress_cas_v=0.75948, stress_buf_v=1.2773, stress_bank_v=1.2266, stress_var_v=0.76181, mirror_margin_v=0.023907, cascode_margin_v=0.24474, well_above_tail_v=0.3345, tail_v=0.64181, bbgen_headroom_v=0.62743, well_drift_mv=0.7197 |
| lo | ff_hot_rchigh code=0 tune=0 | f_ghz=2.7494, phase_error_deg=0.0012909, swing_mvpp=963.95, i_supply_ma=8.72, lag_deg=89.999, swing_i_mvpp=963.95, swing_q_mvpp=963.96, tank_amp_v=0.94725, tank_amp_max_v=0.94725, envelope_drift_pct=0.1097, stress_peak_v=1.4216, stress_sw_v=1.4216, stress_inj_v=1.4216, stress_cas_v=0.72349, stress_buf_v=1.3287, stress_bank_v=1.3445, stress_var_v=0.77989, mirror_margin_v=0.039233, cascode_margin_v=0.5714, well_above_tail_v=0.35485, tail_v=0.9751, bbgen_headroom_v=0.63674, well_drift_mv=0.39951 |
| lo | ff_cold_rchigh code=0 tune=0 | f_ghz=2.7553, phase_error_deg=0.00073226, swing_mvpp=962.61, i_supply_ma=8.8757, lag_deg=90.001, swing_i_mvpp=962.61, swing_q_mvpp=962.63, tank_amp_v=1.0049, tank_amp_max_v=1.0049, envelope_drift_pct=0.19595, stress_peak_v=1.3612, stress_sw_v=1.3352, stress_inj_v=1.3298, stress_cas_v=0.91046, stress_buf_v=1.3612, stress_bank_v=1.356, stress_var_v=0.82009, mirror_margin_v=0.034598, cascode_margin_v=0.80508, well_above_tail_v=0.69086, tail_v=1.0758, bbgen_headroom_v=0.19661, well_drift_mv=0.65115 |
| lo | sf code=0 tune=0 | f_ghz=2.8751, phase_error_deg=0.002308, swing_mvpp=853.14, i_supply_ma=8.7172, lag_deg=89.998, swing_i_mvpp=853.14, swing_q_mvpp=853.16, tank_amp_v=1.0568, tank_amp_max_v=1.0568, envelope_drift_pct=0.21047, stress_peak_v=1.3765, stress_sw_v=1.3765, stress_inj_v=1.3765, stress_cas_v=0.73523, stress_buf_v=1.2953, stress_bank_v=1.2891, stress_var_v=0.78871, mirror_margin_v=0.028477, cascode_margin_v=0.5558, well_above_tail_v=0.53095, tail_v=0.8835, bbgen_headroom_v=0.36586, well_drift_mv=0.59254 |
| lo | fs code=0 tune=0 | f_ghz=2.8503, phase_error_deg=0.0047501, swing_mvpp=903.83, i_supply_ma=8.8827, lag_deg=89.995, swing_i_mvpp=903.83, swing_q_mvpp=903.86, tank_amp_v=1.0987, tank_amp_max_v=1.0987, envelope_drift_pct=0.20359, stress_peak_v=1.4703, stress_sw_v=1.4703, stress_inj_v=1.4703, stress_cas_v=0.79669, stress_buf_v=1.3568, stress_bank_v=1.3043, stress_var_v=0.80493, mirror_margin_v=0.033557, cascode_margin_v=0.48285, well_above_tail_v=0.52855, tail_v=0.81608, bbgen_headroom_v=0.43883, well_drift_mv=0.78291 |
| startup | ff_lowv_hot code=15 tune=1 | t90_ns=16.458, amp_final_v=0.51855 |
| startup | ss_cold_rclow code=15 tune=1 | t90_ns=7.4221, amp_final_v=0.66177 |
| startup | ss_hot_rclow code=15 tune=1 | t90_ns=11.706, amp_final_v=0.55373 |
| startup | ff_hot_rchigh code=15 tune=1 | t90_ns=33.295, amp_final_v=0.33583 |
| startup | ff_cold_rchigh code=15 tune=1 | t90_ns=9.536, amp_final_v=0.51404 |
| startup | sf code=15 tune=1 | t90_ns=12.147, amp_final_v=0.52505 |
| startup | fs code=15 tune=1 | t90_ns=11.616, amp_final_v=0.53584 |
| body | ff_lowv_hot code=15 tune=0.5 | i_body_ua=1.3676, i_body_i_ua=0.68381, i_body_q_ua=0.6838, well_above_tail_v=0.35861, bbgen_headroom_v=0.62757, tank_amp_v=0.52951, envelope_drift_pct=-0.3174, well_drift_mv=0.27525 |
| body | ss_cold_rclow code=15 tune=0.5 | i_body_ua=1.2664, i_body_i_ua=0.63318, i_body_q_ua=0.63318, well_above_tail_v=0.68882, bbgen_headroom_v=0.28164, tank_amp_v=0.66937, envelope_drift_pct=0.19528, well_drift_mv=0.72411 |
| body | ss_hot_rclow code=15 tune=0.5 | i_body_ua=1.2874, i_body_i_ua=0.64372, i_body_q_ua=0.64372, well_above_tail_v=0.35228, bbgen_headroom_v=0.71506, tank_amp_v=0.55726, envelope_drift_pct=-0.14116, well_drift_mv=0.41404 |
| body | ff_hot_rchigh code=15 tune=0.5 | the post of bench body exited with 1: body_post: window not settled: envelope of ti drifts by +7.11%, limit 1%; see build/sweep/crossings/spec/body/ff_hot_rchigh_code_15_tune_0.5/post.log |
| body | ff_cold_rchigh code=15 tune=0.5 | i_body_ua=1.4159, i_body_i_ua=0.70792, i_body_q_ua=0.70793, well_above_tail_v=0.69832, bbgen_headroom_v=0.24759, tank_amp_v=0.53913, envelope_drift_pct=0.051064, well_drift_mv=0.48162 |
| body | sf code=15 tune=0.5 | i_body_ua=1.259, i_body_i_ua=0.62949, i_body_q_ua=0.62948, well_above_tail_v=0.54094, bbgen_headroom_v=0.44305, tank_amp_v=0.5361, envelope_drift_pct=-0.098068, well_drift_mv=0.37319 |
| body | fs code=15 tune=0.5 | i_body_ua=1.4292, i_body_i_ua=0.71459, i_body_q_ua=0.71459, well_above_tail_v=0.54324, bbgen_headroom_v=0.52157, tank_amp_v=0.54672, envelope_drift_pct=-0.089664, well_drift_mv=0.4916 |
