# Block benches at the crossings of the ranges

Written by `make crossings` (scripts/crossings.py) on commit 13d8d33, schematic, outside CI. Each block bench runs once at a
process corner with the other end of supply and temperature, by the command given under each heading.
A bench that printed nothing failed to run.

## ss, 1.32 V, 125 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ss --at vdd=1.32 --at temp=125 -j 4 --out build/crossings/ss_1.32_125` (exit 0)

- word: vpre_first_mv=843.3, vpre_mv=854.1, vpre_after_match_mv=854, pre_spread_mv=0.0198, droop_mv=19.63, margin_mv=632.1, dist_full_mv=297.4, dist_miss_mv=325.7, ml_full_mv=834.4, ref_mv=537.1, ml_miss_mv=202.4, match_full=0.9536, match_miss=-0.01686, match_full_hold=1, match_miss_hold=1.801e-06, t_lat_ns=1.063, t_match_ns=0.5009, e_miss_fj=140.7, e_full_fj=142.3, e_ml_miss_fj=36.91, e_ref_miss_fj=32.37, e_latch_miss_fj=71.45, e_ml_full_fj=33.48, e_ref_full_fj=32.83, e_latch_full_fj=76.03, i_idle_ua=1.058, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=855.2, ml_idle_mv=890.7, ref_idle_mv=890.8, ml_ref_idle_mv=-0.1621, ml_ref_clocked_mv=-2.87, droop_mv=20.39, margin_mv=667.1, dist_full_mv=303.8, dist_miss_mv=325.5, match_full=0.9162, match_miss=-0.01657, i_idle_ua=0.4102, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.4541, t_lat1_ns=0.476, t_lat2_ns=0.501, t_lat3_ns=0.5372, t_lat4_ns=0.5662, t_lat5_ns=0.6306, t_lat6_ns=0.7197, t_lat7_ns=0.8569, t_reset_ns=0.1945, t_reset_max_ns=0.1945, min_step_ps=21.92, t_lat4_real_ns=0.544, t_reset_real_ns=0.1601, lat_rise_ns=0.0822, lat_fall_ns=0.1881, energy_fj=383.3, lat_charge_fc=136.5, lat_energy_fj=180.2
- slew: t_sl_ns=0.2305, t_slb_ns=0.2305, t_sl_off_ns=0.2179, t_slb_off_ns=0.2179, rise_sl_ns=0.1086, fall_sl_ns=0.08784, fall_slb_ns=0.08784, glitch_mv=0.7492, slen_cin_ff=3.716
- timer: edge_to_open_low_ns=0.07892, edge_to_pre_low_ns=0.1011, edge_to_srst_high_ns=0.1036, edge_to_srst_low_ns=0.2567, edge_to_slen_high_ns=0.3785, edge_to_start_high_ns=0.3231, edge_to_sl_high_ns=0.6235, edge_to_lat_high_ns=0.8774, edge_to_done_code4_ns=1.41, edge_to_slen_low_ns=1.597, edge_to_lat_low_ns=1.729, edge_to_pre_high_ns=2.065, edge_to_open_high_ns=2.51, edge_to_lat_high_code7_ns=1.165, edge_to_done_code7_ns=1.697, edge_to_pre_high_code7_ns=2.348, edge_to_open_high_code7_ns=2.73, edge_to_open_low_max_ns=0.07892, edge_to_slen_high_max_ns=0.3785, edge_to_start_high_max_ns=0.3231, spacing_pre_slen_ns=0.2767, spacing_pre_start_ns=0.2215, spacing_srst_slen_ns=0.1216, spacing_srst_start_ns=0.06637, spacing_lat_done_ns=0.5315, spacing_latlow_prehigh_ns=0.3312, spacing_sllow_prehigh_ns=0.228, spacing_prehigh_openhigh_ns=0.3818, srst_width_ns=0.1528, srst_peak_ratio=0.9867, edge_to_done_ns=1.697, precharge_ns=3.036, min_period_ns=3.848, write_edge_to_open_low_ns=0.07584, write_edge_to_wlen_high_ns=0.6405, wlen_width_ns=0.9405, write_edge_to_open_high_ns=2.015, spacing_openlow_wlen_ns=0.5647, spacing_wlenlow_openhigh_ns=0.4336, write_disturb_mv=29.78, reset_moves_mv=46.72, idle_moves_mv=40.82, retrigger_mv=0.612, clk_cin_ff=30.78, energy_fj=1283, emp_reset_mv=0.09437, emp_write_mv=0.09738, emp_idle_mv=0.2786, emp_rise_after_lat_low_ns_1=0.1197, emp_rise_after_lat_low_ns_2=0.1197, emp_rise_after_lat_low_ns_3=0.1197, emp_fall_after_open_ns_1=0.8591, emp_fall_after_open_ns_2=0.8591, emp_fall_after_open_ns_3=0.8714, line_at_lat_low_v_1=1.181, line_at_lat_low_v_2=0.8255, line_at_lat_low_v_3=0.8232, line_at_pre_rise_v_1=0.7646, line_at_pre_rise_v_2=0.4464, line_at_pre_rise_v_3=0.4521, line_at_next_pre_fall_v_1=0.8345, line_at_next_pre_fall_v_2=0.8322, line_at_next_pre_fall_v_3=0.833, emp_rise_after_lat_low_ns=0.1197, line_at_pre_rise_v=0.7646

## ss, 1.08 V, 125 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ss --at vdd=1.08 --at temp=125 -j 4 --out build/crossings/ss_1.08_125` (exit 0)

- word: vpre_first_mv=626.4, vpre_mv=615.3, vpre_after_match_mv=615.5, pre_spread_mv=0.1869, droop_mv=15.13, margin_mv=567.2, dist_full_mv=285.5, dist_miss_mv=272.1, ml_full_mv=600.2, ref_mv=314.7, ml_miss_mv=33.02, match_full=0.992, match_miss=-0.01578, match_full_hold=1, match_miss_hold=3.018e-06, t_lat_ns=1.699, t_match_ns=0.6698, e_miss_fj=97.51, e_full_fj=89.72, e_ml_miss_fj=22.03, e_ref_miss_fj=19.02, e_latch_miss_fj=56.47, e_ml_full_fj=17.87, e_ref_full_fj=19.83, e_latch_full_fj=52.01, i_idle_ua=1.7, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=615.9, ml_idle_mv=709.6, ref_idle_mv=710.1, ml_ref_idle_mv=-0.4759, ml_ref_clocked_mv=-4.641, droop_mv=17.86, margin_mv=658.5, dist_full_mv=301.1, dist_miss_mv=272.4, match_full=0.9921, match_miss=-0.01567, i_idle_ua=0.133, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.7216, t_lat1_ns=0.7595, t_lat2_ns=0.804, t_lat3_ns=0.8659, t_lat4_ns=0.9245, t_lat5_ns=1.036, t_lat6_ns=1.192, t_lat7_ns=1.425, t_reset_ns=0.2659, t_reset_max_ns=0.2659, min_step_ps=37.9, t_lat4_real_ns=0.8928, t_reset_real_ns=0.2147, lat_rise_ns=0.1129, lat_fall_ns=0.25, energy_fj=245.4, lat_charge_fc=108.6, lat_energy_fj=117.3
- slew: t_sl_ns=0.3446, t_slb_ns=0.3445, t_sl_off_ns=0.3253, t_slb_off_ns=0.3253, rise_sl_ns=0.1484, fall_sl_ns=0.1219, fall_slb_ns=0.1219, glitch_mv=0.5917, slen_cin_ff=3.668
- timer: edge_to_open_low_ns=0.1168, edge_to_pre_low_ns=0.1483, edge_to_srst_high_ns=0.1542, edge_to_srst_low_ns=0.3766, edge_to_slen_high_ns=0.5603, edge_to_start_high_ns=0.4814, edge_to_sl_high_ns=0.9226, edge_to_lat_high_ns=1.39, edge_to_done_code4_ns=2.149, edge_to_slen_low_ns=2.413, edge_to_lat_low_ns=2.593, edge_to_pre_high_ns=3.038, edge_to_open_high_ns=3.679, edge_to_lat_high_code7_ns=1.888, edge_to_done_code7_ns=2.646, edge_to_pre_high_code7_ns=3.547, edge_to_open_high_code7_ns=4.186, edge_to_open_low_max_ns=0.1168, edge_to_slen_high_max_ns=0.5604, edge_to_start_high_max_ns=0.4817, spacing_pre_slen_ns=0.4096, spacing_pre_start_ns=0.3309, spacing_srst_slen_ns=0.1837, spacing_srst_start_ns=0.1048, spacing_lat_done_ns=0.7583, spacing_latlow_prehigh_ns=0.4415, spacing_sllow_prehigh_ns=0.2739, spacing_prehigh_openhigh_ns=0.639, srst_width_ns=0.2217, srst_peak_ratio=1.002, edge_to_done_ns=2.646, precharge_ns=2.113, min_period_ns=5.047, write_edge_to_open_low_ns=0.1119, write_edge_to_wlen_high_ns=0.922, wlen_width_ns=1.294, write_edge_to_open_high_ns=2.776, spacing_openlow_wlen_ns=0.8101, spacing_wlenlow_openhigh_ns=0.5605, write_disturb_mv=27.09, reset_moves_mv=37.85, idle_moves_mv=209.3, retrigger_mv=0.2098, clk_cin_ff=29.95, energy_fj=829.1, emp_reset_mv=0.07404, emp_write_mv=0.07638, emp_idle_mv=1091, emp_rise_after_lat_low_ns_1=0.1918, emp_rise_after_lat_low_ns_2=0.1919, emp_rise_after_lat_low_ns_3=0.192, emp_fall_after_open_ns_1=1.302, emp_fall_after_open_ns_2=-3.695, emp_fall_after_open_ns_3=-4.207, line_at_lat_low_v_1=0.9638, line_at_lat_low_v_2=0.5964, line_at_lat_low_v_3=0.5747, line_at_pre_rise_v_1=0.7156, line_at_pre_rise_v_2=0.379, line_at_pre_rise_v_3=0.3406, line_at_next_pre_fall_v_1=0.6045, line_at_next_pre_fall_v_2=0.5824, line_at_next_pre_fall_v_3=0.5728, emp_rise_after_lat_low_ns=0.1918, line_at_pre_rise_v=0.7156

## ff, 1.08 V, 125 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ff --at vdd=1.08 --at temp=125 -j 4 --out build/crossings/ff_1.08_125` (exit 0)

- word: vpre_first_mv=723.1, vpre_mv=712.6, vpre_after_match_mv=712.6, pre_spread_mv=0.0018, droop_mv=23.53, margin_mv=678.1, dist_full_mv=431, dist_miss_mv=238.7, ml_full_mv=689.1, ref_mv=258, ml_miss_mv=10.94, match_full=0.9923, match_miss=-0.01874, match_full_hold=0.9999, match_miss_hold=7.407e-05, t_lat_ns=1.658, t_match_ns=0.4047, e_miss_fj=131.1, e_full_fj=103.8, e_ml_miss_fj=25.66, e_ref_miss_fj=22.54, e_latch_miss_fj=82.92, e_ml_full_fj=22.56, e_ref_full_fj=23.1, e_latch_full_fj=58.18, i_idle_ua=2.186, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=715.1, ml_idle_mv=757, ref_idle_mv=761.1, ml_ref_idle_mv=-4.1, ml_ref_clocked_mv=-4.326, droop_mv=24.23, margin_mv=721.8, dist_full_mv=448.5, dist_miss_mv=239.1, match_full=0.9924, match_miss=-0.01861, i_idle_ua=0.8077, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.4253, t_lat1_ns=0.4453, t_lat2_ns=0.4679, t_lat3_ns=0.5013, t_lat4_ns=0.5264, t_lat5_ns=0.5869, t_lat6_ns=0.6721, t_lat7_ns=0.811, t_reset_ns=0.1807, t_reset_max_ns=0.1807, min_step_ps=20, t_lat4_real_ns=0.5072, t_reset_real_ns=0.1522, lat_rise_ns=0.08071, lat_fall_ns=0.1944, energy_fj=273.3, lat_charge_fc=117.6, lat_energy_fj=127
- slew: t_sl_ns=0.216, t_slb_ns=0.216, t_sl_off_ns=0.2084, t_slb_off_ns=0.2084, rise_sl_ns=0.1016, fall_sl_ns=0.08784, fall_slb_ns=0.08784, glitch_mv=0.6952, slen_cin_ff=3.936
- timer: edge_to_open_low_ns=0.08123, edge_to_pre_low_ns=0.1059, edge_to_srst_high_ns=0.1021, edge_to_srst_low_ns=0.2461, edge_to_slen_high_ns=0.3734, edge_to_start_high_ns=0.3201, edge_to_sl_high_ns=0.6036, edge_to_lat_high_ns=0.8374, edge_to_done_code4_ns=1.378, edge_to_slen_low_ns=1.559, edge_to_lat_low_ns=1.686, edge_to_pre_high_ns=1.997, edge_to_open_high_ns=2.398, edge_to_lat_high_code7_ns=1.117, edge_to_done_code7_ns=1.658, edge_to_pre_high_code7_ns=2.273, edge_to_open_high_code7_ns=2.634, edge_to_open_low_max_ns=0.08123, edge_to_slen_high_max_ns=0.3734, edge_to_start_high_max_ns=0.3201, spacing_pre_slen_ns=0.2668, spacing_pre_start_ns=0.2137, spacing_srst_slen_ns=0.1272, spacing_srst_start_ns=0.07396, spacing_lat_done_ns=0.5405, spacing_latlow_prehigh_ns=0.3074, spacing_sllow_prehigh_ns=0.2055, spacing_prehigh_openhigh_ns=0.3608, srst_width_ns=0.1437, srst_peak_ratio=0.9871, edge_to_done_ns=1.658, precharge_ns=3.109, min_period_ns=3.773, write_edge_to_open_low_ns=0.07854, write_edge_to_wlen_high_ns=0.6562, wlen_width_ns=0.9303, write_edge_to_open_high_ns=1.986, spacing_openlow_wlen_ns=0.5776, spacing_wlenlow_openhigh_ns=0.3991, write_disturb_mv=23.59, reset_moves_mv=35.88, idle_moves_mv=32.57, retrigger_mv=13.05, clk_cin_ff=32.62, energy_fj=907.2, emp_reset_mv=0.1493, emp_write_mv=0.1507, emp_idle_mv=0.3413, emp_rise_after_lat_low_ns_1=0.1164, emp_rise_after_lat_low_ns_2=0.1164, emp_rise_after_lat_low_ns_3=0.1165, emp_fall_after_open_ns_1=0.8217, emp_fall_after_open_ns_2=0.8218, emp_fall_after_open_ns_3=0.7944, line_at_lat_low_v_1=0.9618, line_at_lat_low_v_2=0.7143, line_at_lat_low_v_3=0.7103, line_at_pre_rise_v_1=0.6562, line_at_pre_rise_v_2=0.4343, line_at_pre_rise_v_3=0.4364, line_at_next_pre_fall_v_1=0.7221, line_at_next_pre_fall_v_2=0.7182, line_at_next_pre_fall_v_3=0.7192, emp_rise_after_lat_low_ns=0.1164, line_at_pre_rise_v=0.6562

## ff, 1.08 V, -40 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ff --at vdd=1.08 --at temp=-40 -j 4 --out build/crossings/ff_1.08_-40` (exit 0)

- word: vpre_first_mv=629.5, vpre_mv=622.2, vpre_after_match_mv=622.2, pre_spread_mv=0.0194, droop_mv=21.87, margin_mv=599, dist_full_mv=454.6, dist_miss_mv=140, ml_full_mv=600.3, ref_mv=145.7, ml_miss_mv=1.29, match_full=0.9922, match_miss=-0.01781, match_full_hold=1, match_miss_hold=3.102e-07, t_lat_ns=1.657, t_match_ns=0.3697, e_miss_fj=132, e_full_fj=96.47, e_ml_miss_fj=21.74, e_ref_miss_fj=19.5, e_latch_miss_fj=90.8, e_ml_full_fj=20.41, e_ref_full_fj=19.79, e_latch_full_fj=56.27, i_idle_ua=1.471, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=622.6, ml_idle_mv=658.1, ref_idle_mv=658.1, ml_ref_idle_mv=-0.043, ml_ref_clocked_mv=-3.107, droop_mv=22.95, margin_mv=633.9, dist_full_mv=474.1, dist_miss_mv=140.4, match_full=0.9922, match_miss=-0.0177, i_idle_ua=0.4267, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.4369, t_lat1_ns=0.4591, t_lat2_ns=0.4853, t_lat3_ns=0.5225, t_lat4_ns=0.558, t_lat5_ns=0.6288, t_lat6_ns=0.7334, t_lat7_ns=0.902, t_reset_ns=0.1626, t_reset_max_ns=0.1626, min_step_ps=22.15, t_lat4_real_ns=0.5403, t_reset_real_ns=0.1359, lat_rise_ns=0.07147, lat_fall_ns=0.1637, energy_fj=260.4, lat_charge_fc=116.6, lat_energy_fj=125.9
- slew: t_sl_ns=0.2153, t_slb_ns=0.2152, t_sl_off_ns=0.2051, t_slb_off_ns=0.2051, rise_sl_ns=0.09102, fall_sl_ns=0.07673, fall_slb_ns=0.07673, glitch_mv=0.6778, slen_cin_ff=3.985
- timer: edge_to_open_low_ns=0.07796, edge_to_pre_low_ns=0.1008, edge_to_srst_high_ns=0.1011, edge_to_srst_low_ns=0.2435, edge_to_slen_high_ns=0.3666, edge_to_start_high_ns=0.3164, edge_to_sl_high_ns=0.5944, edge_to_lat_high_ns=0.8673, edge_to_done_code4_ns=1.321, edge_to_slen_low_ns=1.492, edge_to_lat_low_ns=1.605, edge_to_pre_high_ns=1.91, edge_to_open_high_ns=2.327, edge_to_lat_high_code7_ns=1.208, edge_to_done_code7_ns=1.662, edge_to_pre_high_code7_ns=2.247, edge_to_open_high_code7_ns=2.625, edge_to_open_low_max_ns=0.07796, edge_to_slen_high_max_ns=0.3666, edge_to_start_high_max_ns=0.3164, spacing_pre_slen_ns=0.2653, spacing_pre_start_ns=0.2151, spacing_srst_slen_ns=0.1231, spacing_srst_start_ns=0.07289, spacing_lat_done_ns=0.4534, spacing_latlow_prehigh_ns=0.3021, spacing_sllow_prehigh_ns=0.193, spacing_prehigh_openhigh_ns=0.3778, srst_width_ns=0.1421, srst_peak_ratio=1.01, edge_to_done_ns=1.662, precharge_ns=3.191, min_period_ns=3.747, write_edge_to_open_low_ns=0.07472, write_edge_to_wlen_high_ns=0.5618, wlen_width_ns=0.7415, write_edge_to_open_high_ns=1.698, spacing_openlow_wlen_ns=0.487, spacing_wlenlow_openhigh_ns=0.3946, write_disturb_mv=23.71, reset_moves_mv=37.27, idle_moves_mv=33.05, retrigger_mv=14.94, clk_cin_ff=32.72, energy_fj=886.4, emp_reset_mv=0.09446, emp_write_mv=0.09741, emp_idle_mv=0.214, emp_rise_after_lat_low_ns_1=0.124, emp_rise_after_lat_low_ns_2=0.124, emp_rise_after_lat_low_ns_3=0.1241, emp_fall_after_open_ns_1=0.8165, emp_fall_after_open_ns_2=0.8164, emp_fall_after_open_ns_3=0.7903, line_at_lat_low_v_1=0.9496, line_at_lat_low_v_2=0.619, line_at_lat_low_v_3=0.6143, line_at_pre_rise_v_1=0.6509, line_at_pre_rise_v_2=0.352, line_at_pre_rise_v_3=0.3533, line_at_next_pre_fall_v_1=0.627, line_at_next_pre_fall_v_2=0.6222, line_at_next_pre_fall_v_3=0.6238, emp_rise_after_lat_low_ns=0.124, line_at_pre_rise_v=0.6509

## ff, 1.32 V, -40 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ff --at vdd=1.32 --at temp=-40 -j 4 --out build/crossings/ff_1.32_-40` (exit 0)

- word: vpre_first_mv=839, vpre_mv=843.8, vpre_after_match_mv=843.8, pre_spread_mv=0.0263, droop_mv=24.67, margin_mv=776.3, dist_full_mv=478.4, dist_miss_mv=286.5, ml_full_mv=819.2, ref_mv=340.8, ml_miss_mv=42.89, match_full=0.9916, match_miss=-0.01929, match_full_hold=1, match_miss_hold=2.633e-07, t_lat_ns=1.034, t_match_ns=0.2627, e_miss_fj=181, e_full_fj=153.3, e_ml_miss_fj=37.44, e_ref_miss_fj=33.8, e_latch_miss_fj=109.7, e_ml_full_fj=36.7, e_ref_full_fj=33.92, e_latch_full_fj=82.65, i_idle_ua=1.465, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=844.4, ml_idle_mv=850.2, ref_idle_mv=850.2, ml_ref_idle_mv=-0.0181, ml_ref_clocked_mv=-1.086, droop_mv=24.74, margin_mv=782.6, dist_full_mv=481.9, dist_miss_mv=286.7, match_full=0.9915, match_miss=-0.01929, i_idle_ua=1.205, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.2794, t_lat1_ns=0.293, t_lat2_ns=0.3086, t_lat3_ns=0.3319, t_lat4_ns=0.3503, t_lat5_ns=0.3937, t_lat6_ns=0.4571, t_lat7_ns=0.5632, t_reset_ns=0.1151, t_reset_max_ns=0.1151, min_step_ps=13.63, t_lat4_real_ns=0.3379, t_reset_real_ns=0.09822, lat_rise_ns=0.05188, lat_fall_ns=0.1213, energy_fj=409.2, lat_charge_fc=146.2, lat_energy_fj=193
- slew: t_sl_ns=0.1433, t_slb_ns=0.1432, t_sl_off_ns=0.1357, t_slb_off_ns=0.1357, rise_sl_ns=0.06646, fall_sl_ns=0.05445, fall_slb_ns=0.05445, glitch_mv=0.8599, slen_cin_ff=4.032
- timer: edge_to_open_low_ns=0.05179, edge_to_pre_low_ns=0.06746, edge_to_srst_high_ns=0.06718, edge_to_srst_low_ns=0.163, edge_to_slen_high_ns=0.2443, edge_to_start_high_ns=0.2091, edge_to_sl_high_ns=0.3971, edge_to_lat_high_ns=0.5538, edge_to_done_code4_ns=0.8727, edge_to_slen_low_ns=0.9899, edge_to_lat_low_ns=1.071, edge_to_pre_high_ns=1.279, edge_to_open_high_ns=1.547, edge_to_lat_high_code7_ns=0.7647, edge_to_done_code7_ns=1.083, edge_to_pre_high_code7_ns=1.487, edge_to_open_high_code7_ns=1.755, edge_to_open_low_max_ns=0.05179, edge_to_slen_high_max_ns=0.2443, edge_to_start_high_max_ns=0.2091, spacing_pre_slen_ns=0.1764, spacing_pre_start_ns=0.1414, spacing_srst_slen_ns=0.08118, spacing_srst_start_ns=0.04612, spacing_lat_done_ns=0.3186, spacing_latlow_prehigh_ns=0.2052, spacing_sllow_prehigh_ns=0.1381, spacing_prehigh_openhigh_ns=0.2681, srst_width_ns=0.09561, srst_peak_ratio=0.9922, edge_to_done_ns=1.083, precharge_ns=3.789, min_period_ns=2.987, write_edge_to_open_low_ns=0.04979, write_edge_to_wlen_high_ns=0.3914, wlen_width_ns=0.5434, write_edge_to_open_high_ns=1.2, spacing_openlow_wlen_ns=0.3416, spacing_wlenlow_openhigh_ns=0.2651, write_disturb_mv=29.42, reset_moves_mv=43.25, idle_moves_mv=41.08, retrigger_mv=32.98, clk_cin_ff=33.8, energy_fj=1348, emp_reset_mv=0.1312, emp_write_mv=0.1356, emp_idle_mv=0.1777, emp_rise_after_lat_low_ns_1=0.07624, emp_rise_after_lat_low_ns_2=0.07624, emp_rise_after_lat_low_ns_3=0.07627, emp_fall_after_open_ns_1=0.5475, emp_fall_after_open_ns_2=0.5476, emp_fall_after_open_ns_3=0.5475, line_at_lat_low_v_1=1.157, line_at_lat_low_v_2=0.8412, line_at_lat_low_v_3=0.8401, line_at_pre_rise_v_1=0.7573, line_at_pre_rise_v_2=0.4755, line_at_pre_rise_v_3=0.4828, line_at_next_pre_fall_v_1=0.8507, line_at_next_pre_fall_v_2=0.8496, line_at_next_pre_fall_v_3=0.8579, emp_rise_after_lat_low_ns=0.07624, line_at_pre_rise_v=0.7573

## sf, 1.32 V, -40 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner sf --at vdd=1.32 --at temp=-40 -j 4 --out build/crossings/sf_1.32_-40` (exit 0)

- word: vpre_first_mv=771.5, vpre_mv=778.8, vpre_after_match_mv=778.8, pre_spread_mv=0.004, droop_mv=22.31, margin_mv=691.3, dist_full_mv=389.1, dist_miss_mv=290.6, ml_full_mv=756.5, ref_mv=367.4, ml_miss_mv=65.2, match_full=0.9923, match_miss=-0.01683, match_full_hold=1, match_miss_hold=1.16e-07, t_lat_ns=1.044, t_match_ns=0.3142, e_miss_fj=162.5, e_full_fj=143.6, e_ml_miss_fj=33.59, e_ref_miss_fj=30.12, e_latch_miss_fj=98.76, e_ml_full_fj=32.63, e_ref_full_fj=30.33, e_latch_full_fj=80.67, i_idle_ua=0.9647, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=778.8, ml_idle_mv=792.3, ref_idle_mv=792.3, ml_ref_idle_mv=-0.0158, ml_ref_clocked_mv=-1.717, droop_mv=22.56, margin_mv=704.1, dist_full_mv=393.3, dist_miss_mv=290.5, match_full=0.9924, match_miss=-0.01663, i_idle_ua=0.5922, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.3398, t_lat1_ns=0.3563, t_lat2_ns=0.3756, t_lat3_ns=0.4034, t_lat4_ns=0.4282, t_lat5_ns=0.4806, t_lat6_ns=0.5572, t_lat7_ns=0.681, t_reset_ns=0.142, t_reset_max_ns=0.142, min_step_ps=16.45, t_lat4_real_ns=0.4142, t_reset_real_ns=0.1169, lat_rise_ns=0.05708, lat_fall_ns=0.137, energy_fj=380.8, lat_charge_fc=139, lat_energy_fj=183.5
- slew: t_sl_ns=0.1684, t_slb_ns=0.1683, t_sl_off_ns=0.1621, t_slb_off_ns=0.1621, rise_sl_ns=0.07254, fall_sl_ns=0.06359, fall_slb_ns=0.06359, glitch_mv=0.7875, slen_cin_ff=3.912
- timer: edge_to_open_low_ns=0.0625, edge_to_pre_low_ns=0.08028, edge_to_srst_high_ns=0.07717, edge_to_srst_low_ns=0.1919, edge_to_slen_high_ns=0.2801, edge_to_start_high_ns=0.2423, edge_to_sl_high_ns=0.4584, edge_to_lat_high_ns=0.6645, edge_to_done_code4_ns=1.037, edge_to_slen_low_ns=1.18, edge_to_lat_low_ns=1.275, edge_to_pre_high_ns=1.506, edge_to_open_high_ns=1.831, edge_to_lat_high_code7_ns=0.915, edge_to_done_code7_ns=1.288, edge_to_pre_high_code7_ns=1.754, edge_to_open_high_code7_ns=2.079, edge_to_open_low_max_ns=0.0625, edge_to_slen_high_max_ns=0.2801, edge_to_start_high_max_ns=0.2423, spacing_pre_slen_ns=0.1994, spacing_pre_start_ns=0.1617, spacing_srst_slen_ns=0.0881, spacing_srst_start_ns=0.05039, spacing_lat_done_ns=0.3727, spacing_latlow_prehigh_ns=0.2285, spacing_sllow_prehigh_ns=0.1482, spacing_prehigh_openhigh_ns=0.3248, srst_width_ns=0.1145, srst_peak_ratio=1.007, edge_to_done_ns=1.288, precharge_ns=3.574, min_period_ns=3.254, write_edge_to_open_low_ns=0.06009, write_edge_to_wlen_high_ns=0.4507, wlen_width_ns=0.6328, write_edge_to_open_high_ns=1.392, spacing_openlow_wlen_ns=0.3906, spacing_wlenlow_openhigh_ns=0.3084, write_disturb_mv=29.06, reset_moves_mv=40.57, idle_moves_mv=39.83, retrigger_mv=24.55, clk_cin_ff=32.34, energy_fj=1309, emp_reset_mv=0.1083, emp_write_mv=0.1129, emp_idle_mv=0.191, emp_rise_after_lat_low_ns_1=0.08904, emp_rise_after_lat_low_ns_2=0.08906, emp_rise_after_lat_low_ns_3=0.08911, emp_fall_after_open_ns_1=0.6503, emp_fall_after_open_ns_2=0.6503, emp_fall_after_open_ns_3=0.6501, line_at_lat_low_v_1=1.115, line_at_lat_low_v_2=0.7629, line_at_lat_low_v_3=0.7611, line_at_pre_rise_v_1=0.7803, line_at_pre_rise_v_2=0.4551, line_at_pre_rise_v_3=0.4602, line_at_next_pre_fall_v_1=0.7722, line_at_next_pre_fall_v_2=0.7704, line_at_next_pre_fall_v_3=0.7774, emp_rise_after_lat_low_ns=0.08904, line_at_pre_rise_v=0.7803

## fs, 1.32 V, 125 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner fs --at vdd=1.32 --at temp=125 -j 4 --out build/crossings/fs_1.32_125` (exit 0)

- word: vpre_first_mv=917.6, vpre_mv=925.6, vpre_after_match_mv=925.5, pre_spread_mv=0.1152, droop_mv=22, margin_mv=757.3, dist_full_mv=381.5, dist_miss_mv=365, ml_full_mv=903.6, ref_mv=522.1, ml_miss_mv=146.3, match_full=0.9902, match_miss=-0.01891, match_full_hold=1, match_miss_hold=4.072e-06, t_lat_ns=1.051, t_match_ns=0.4212, e_miss_fj=154.8, e_full_fj=153.4, e_ml_miss_fj=40.48, e_ref_miss_fj=35.74, e_latch_miss_fj=78.62, e_ml_full_fj=37.8, e_ref_full_fj=36.08, e_latch_full_fj=79.5, i_idle_ua=1.393, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=928.1, ml_idle_mv=948.7, ref_idle_mv=950.1, ml_ref_idle_mv=-1.471, ml_ref_clocked_mv=-2.607, droop_mv=22.07, margin_mv=779.9, dist_full_mv=389, dist_miss_mv=364.6, match_full=0.9898, match_miss=-0.01885, i_idle_ua=0.817, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.373, t_lat1_ns=0.3908, t_lat2_ns=0.4105, t_lat3_ns=0.44, t_lat4_ns=0.4598, t_lat5_ns=0.5116, t_lat6_ns=0.5824, t_lat7_ns=0.6958, t_reset_ns=0.1582, t_reset_max_ns=0.1582, min_step_ps=17.79, t_lat4_real_ns=0.4406, t_reset_real_ns=0.1352, lat_rise_ns=0.07576, lat_fall_ns=0.1669, energy_fj=414.4, lat_charge_fc=143, lat_energy_fj=188.7
- slew: t_sl_ns=0.1975, t_slb_ns=0.1975, t_sl_off_ns=0.1837, t_slb_off_ns=0.1837, rise_sl_ns=0.1008, fall_sl_ns=0.0763, fall_slb_ns=0.07631, glitch_mv=0.8107, slen_cin_ff=3.824
- timer: edge_to_open_low_ns=0.06479, edge_to_pre_low_ns=0.08397, edge_to_srst_high_ns=0.08992, edge_to_srst_low_ns=0.2165, edge_to_slen_high_ns=0.3295, edge_to_start_high_ns=0.2779, edge_to_sl_high_ns=0.5409, edge_to_lat_high_ns=0.7272, edge_to_done_code4_ns=1.189, edge_to_slen_low_ns=1.342, edge_to_lat_low_ns=1.455, edge_to_pre_high_ns=1.761, edge_to_open_high_ns=2.124, edge_to_lat_high_code7_ns=0.9605, edge_to_done_code7_ns=1.422, edge_to_pre_high_code7_ns=1.99, edge_to_open_high_code7_ns=2.352, edge_to_open_low_max_ns=0.06479, edge_to_slen_high_max_ns=0.3295, edge_to_start_high_max_ns=0.2779, spacing_pre_slen_ns=0.245, spacing_pre_start_ns=0.1936, spacing_srst_slen_ns=0.113, spacing_srst_start_ns=0.06141, spacing_lat_done_ns=0.4613, spacing_latlow_prehigh_ns=0.3023, spacing_sllow_prehigh_ns=0.2158, spacing_prehigh_openhigh_ns=0.362, srst_width_ns=0.1263, srst_peak_ratio=0.9639, edge_to_done_ns=1.422, precharge_ns=3.323, min_period_ns=3.49, write_edge_to_open_low_ns=0.06219, write_edge_to_wlen_high_ns=0.5611, wlen_width_ns=0.8206, write_edge_to_open_high_ns=1.759, spacing_openlow_wlen_ns=0.4989, spacing_wlenlow_openhigh_ns=0.3777, write_disturb_mv=30.38, reset_moves_mv=50.25, idle_moves_mv=42.2, retrigger_mv=16.71, clk_cin_ff=32.09, energy_fj=1328, emp_reset_mv=0.1107, emp_write_mv=0.1134, emp_idle_mv=0.2592, emp_rise_after_lat_low_ns_1=0.1022, emp_rise_after_lat_low_ns_2=0.1022, emp_rise_after_lat_low_ns_3=0.1022, emp_fall_after_open_ns_1=0.7499, emp_fall_after_open_ns_2=0.7499, emp_fall_after_open_ns_3=0.7497, line_at_lat_low_v_1=1.179, line_at_lat_low_v_2=0.9079, line_at_lat_low_v_3=0.9069, line_at_pre_rise_v_1=0.683, line_at_pre_rise_v_2=0.453, line_at_pre_rise_v_3=0.4605, line_at_next_pre_fall_v_1=0.9171, line_at_next_pre_fall_v_2=0.9162, line_at_next_pre_fall_v_3=0.9206, emp_rise_after_lat_low_ns=0.1022, line_at_pre_rise_v=0.683
