# Block benches at the crossings of the ranges

Written by `make crossings` (scripts/crossings.py), schematic, outside CI. Each block bench runs once at a
process corner with the other end of supply and temperature, by the command given under each heading.
A bench that printed nothing failed to run.

## ss, 1.32 V, 125 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ss --at vdd=1.32 --at temp=125 -j 4 --out build/crossings/ss_1.32_125` (figures read from the run folders)

- word: vpre_first_mv=805.9, vpre_mv=809.1, vpre_after_match_mv=809.7, pre_spread_mv=0.6164, droop_mv=21.38, margin_mv=616.5, dist_full_mv=295.6, dist_miss_mv=304.5, ml_full_mv=787.7, ref_mv=492.1, ml_miss_mv=171.2, match_full=0.9907, match_miss=0.0002135, match_full_hold=1, match_miss_hold=2.756e-06, t_lat_ns=1.063, t_match_ns=0.227, e_miss_fj=119, e_full_fj=99.33, e_ml_miss_fj=43.88, e_ref_miss_fj=19.99, e_latch_miss_fj=55.12, e_ml_full_fj=9.465, e_ref_full_fj=20.11, e_latch_full_fj=69.75, i_idle_ua=3.198, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=809.7, ml_idle_mv=811.3, ref_idle_mv=811.3, ml_ref_idle_mv=-0.0261, ml_ref_clocked_mv=-1.303, droop_mv=19.32, margin_mv=620, dist_full_mv=300.1, dist_miss_mv=304.1, match_full=0.9878, match_miss=0.0002068, i_idle_ua=3.059, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.4541, t_lat1_ns=0.476, t_lat2_ns=0.501, t_lat3_ns=0.5372, t_lat4_ns=0.5662, t_lat5_ns=0.6306, t_lat6_ns=0.7197, t_lat7_ns=0.8569, t_reset_ns=0.1945, t_reset_max_ns=0.1945, min_step_ps=21.92, t_lat4_real_ns=0.5439, t_reset_real_ns=0.1603, lat_rise_ns=0.08051, lat_fall_ns=0.1855, energy_fj=381.9, lat_charge_fc=135.5, lat_energy_fj=178.8
- slew: t_sl_ns=0.2305, t_slb_ns=0.2305, t_sl_off_ns=0.2179, t_slb_off_ns=0.2179, rise_sl_ns=0.1086, fall_sl_ns=0.08784, fall_slb_ns=0.08784, glitch_mv=0.7492, slen_cin_ff=3.716
- timer: edge_to_open_low_ns=0.07903, edge_to_pre_low_ns=0.09198, edge_to_srst_high_ns=0.1037, edge_to_srst_low_ns=0.2581, edge_to_slen_high_ns=0.3639, edge_to_start_high_ns=0.3201, edge_to_sl_high_ns=0.6035, edge_to_lat_high_ns=0.8734, edge_to_done_code4_ns=1.111, edge_to_slen_low_ns=1.305, edge_to_lat_low_ns=1.447, edge_to_pre_high_ns=1.76, edge_to_open_high_ns=2.188, edge_to_lat_high_code7_ns=1.161, edge_to_done_code7_ns=1.397, edge_to_pre_high_code7_ns=2.046, edge_to_open_high_code7_ns=2.479, edge_to_open_low_max_ns=0.07903, edge_to_slen_high_max_ns=0.3639, edge_to_start_high_max_ns=0.3201, spacing_pre_slen_ns=0.2713, spacing_pre_start_ns=0.2278, spacing_srst_slen_ns=0.1055, spacing_srst_start_ns=0.06198, spacing_lat_done_ns=0.2351, spacing_latlow_prehigh_ns=0.3121, spacing_sllow_prehigh_ns=0.225, spacing_prehigh_openhigh_ns=0.4283, srst_width_ns=0.1542, srst_peak_ratio=0.985, edge_to_done_ns=1.397, precharge_ns=3.332, min_period_ns=3.546, write_edge_to_open_low_ns=0.07585, write_edge_to_wlen_high_ns=0.2714, wlen_width_ns=0.9282, write_edge_to_open_high_ns=1.632, spacing_openlow_wlen_ns=0.1955, spacing_wlenlow_openhigh_ns=0.4328, write_disturb_mv=32.24, reset_moves_mv=46.71, idle_moves_mv=40.81, retrigger_mv=26.85, clk_cin_ff=30.85, energy_fj=1067

## ss, 1.08 V, 125 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ss --at vdd=1.08 --at temp=125 -j 4 --out build/crossings/ss_1.08_125` (figures read from the run folders)

- word: vpre_first_mv=598.3, vpre_mv=600.6, vpre_after_match_mv=604.5, pre_spread_mv=3.828, droop_mv=17.8, margin_mv=554.6, dist_full_mv=272.2, dist_miss_mv=268.2, ml_full_mv=582.8, ref_mv=310.7, ml_miss_mv=28.23, match_full=0.671, match_miss=0.001938, match_full_hold=1, match_miss_hold=-0.0002241, t_lat_ns=1.699, t_match_ns=0.3234, e_miss_fj=71.09, e_full_fj=60.4, e_ml_miss_fj=24.93, e_ref_miss_fj=11.13, e_latch_miss_fj=35.04, e_ml_full_fj=4.647, e_ref_full_fj=11.23, e_latch_full_fj=44.52, i_idle_ua=2.252, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=601.1, ml_idle_mv=609.9, ref_idle_mv=609.9, ml_ref_idle_mv=-0.036, ml_ref_clocked_mv=-6.392, droop_mv=15.93, margin_mv=565.6, dist_full_mv=280.1, dist_miss_mv=268.2, match_full=0.6285, match_miss=0.001969, i_idle_ua=1.898, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.7216, t_lat1_ns=0.7595, t_lat2_ns=0.804, t_lat3_ns=0.8659, t_lat4_ns=0.9245, t_lat5_ns=1.036, t_lat6_ns=1.192, t_lat7_ns=1.425, t_reset_ns=0.2659, t_reset_max_ns=0.2659, min_step_ps=37.9, t_lat4_real_ns=0.8928, t_reset_real_ns=0.2149, lat_rise_ns=0.1109, lat_fall_ns=0.2445, energy_fj=244.3, lat_charge_fc=107.6, lat_energy_fj=116.2
- slew: t_sl_ns=0.3446, t_slb_ns=0.3445, t_sl_off_ns=0.3253, t_slb_off_ns=0.3253, rise_sl_ns=0.1484, fall_sl_ns=0.1219, fall_slb_ns=0.1219, glitch_mv=0.5917, slen_cin_ff=3.668
- timer: edge_to_open_low_ns=0.1169, edge_to_pre_low_ns=0.1355, edge_to_srst_high_ns=0.1543, edge_to_srst_low_ns=0.379, edge_to_slen_high_ns=0.5381, edge_to_start_high_ns=0.4753, edge_to_sl_high_ns=0.8911, edge_to_lat_high_ns=1.382, edge_to_done_code4_ns=1.745, edge_to_slen_low_ns=2.018, edge_to_lat_low_ns=2.212, edge_to_pre_high_ns=2.636, edge_to_open_high_ns=3.231, edge_to_lat_high_code7_ns=1.879, edge_to_done_code7_ns=2.238, edge_to_pre_high_code7_ns=3.139, edge_to_open_high_code7_ns=3.756, edge_to_open_low_max_ns=0.1169, edge_to_slen_high_max_ns=0.5381, edge_to_start_high_max_ns=0.4753, spacing_pre_slen_ns=0.4013, spacing_pre_start_ns=0.3387, spacing_srst_slen_ns=0.1588, spacing_srst_start_ns=0.0962, spacing_lat_done_ns=0.3586, spacing_latlow_prehigh_ns=0.4236, spacing_sllow_prehigh_ns=0.279, spacing_prehigh_openhigh_ns=0.5949, srst_width_ns=0.2243, srst_peak_ratio=1, edge_to_done_ns=2.238, precharge_ns=2.5, min_period_ns=4.639, write_edge_to_open_low_ns=0.1119, write_edge_to_wlen_high_ns=0.411, wlen_width_ns=1.275, write_edge_to_open_high_ns=2.326, spacing_openlow_wlen_ns=0.2991, spacing_wlenlow_openhigh_ns=0.6401, write_disturb_mv=26.22, reset_moves_mv=37.85, idle_moves_mv=32.68, retrigger_mv=3.298, clk_cin_ff=30.16, energy_fj=689.4

## ff, 1.08 V, 125 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ff --at vdd=1.08 --at temp=125 -j 4 --out build/crossings/ff_1.08_125` (figures read from the run folders)

- word: vpre_first_mv=691.4, vpre_mv=692, vpre_after_match_mv=693.5, pre_spread_mv=1.462, droop_mv=25.73, margin_mv=657.5, dist_full_mv=399.1, dist_miss_mv=246, ml_full_mv=666.3, ref_mv=267.1, ml_miss_mv=8.744, match_full=0.9978, match_miss=0.0008168, match_full_hold=1, match_miss_hold=0.002847, t_lat_ns=1.658, t_match_ns=0.2117, e_miss_fj=88.47, e_full_fj=73.1, e_ml_miss_fj=31.34, e_ref_miss_fj=15.96, e_latch_miss_fj=41.17, e_ml_full_fj=7.178, e_ref_full_fj=16.13, e_latch_full_fj=49.79, i_idle_ua=3.246, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=693.7, ml_idle_mv=697.9, ref_idle_mv=699, ml_ref_idle_mv=-1.138, ml_ref_clocked_mv=-4.197, droop_mv=23.09, margin_mv=666.1, dist_full_mv=404.6, dist_miss_mv=246, match_full=0.9992, match_miss=0.0008424, i_idle_ua=2.952, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.4253, t_lat1_ns=0.4453, t_lat2_ns=0.4679, t_lat3_ns=0.5013, t_lat4_ns=0.5264, t_lat5_ns=0.5869, t_lat6_ns=0.6721, t_lat7_ns=0.811, t_reset_ns=0.1807, t_reset_max_ns=0.1807, min_step_ps=20, t_lat4_real_ns=0.507, t_reset_real_ns=0.1523, lat_rise_ns=0.07888, lat_fall_ns=0.1918, energy_fj=272.9, lat_charge_fc=117.2, lat_energy_fj=126.6
- slew: t_sl_ns=0.216, t_slb_ns=0.216, t_sl_off_ns=0.2084, t_slb_off_ns=0.2084, rise_sl_ns=0.1016, fall_sl_ns=0.08784, fall_slb_ns=0.08784, glitch_mv=0.6952, slen_cin_ff=3.936
- timer: edge_to_open_low_ns=0.08134, edge_to_pre_low_ns=0.09624, edge_to_srst_high_ns=0.1022, edge_to_srst_low_ns=0.2479, edge_to_slen_high_ns=0.3569, edge_to_start_high_ns=0.3147, edge_to_sl_high_ns=0.582, edge_to_lat_high_ns=0.831, edge_to_done_code4_ns=1.068, edge_to_slen_low_ns=1.257, edge_to_lat_low_ns=1.395, edge_to_pre_high_ns=1.683, edge_to_open_high_ns=2.076, edge_to_lat_high_code7_ns=1.111, edge_to_done_code7_ns=1.348, edge_to_pre_high_code7_ns=1.963, edge_to_open_high_code7_ns=2.355, edge_to_open_low_max_ns=0.08134, edge_to_slen_high_max_ns=0.3569, edge_to_start_high_max_ns=0.3147, spacing_pre_slen_ns=0.2601, spacing_pre_start_ns=0.2182, spacing_srst_slen_ns=0.1087, spacing_srst_start_ns=0.06681, spacing_lat_done_ns=0.2361, spacing_latlow_prehigh_ns=0.2888, spacing_sllow_prehigh_ns=0.2027, spacing_prehigh_openhigh_ns=0.3925, srst_width_ns=0.1455, srst_peak_ratio=0.9853, edge_to_done_ns=1.348, precharge_ns=3.413, min_period_ns=3.463, write_edge_to_open_low_ns=0.07856, write_edge_to_wlen_high_ns=0.2735, wlen_width_ns=0.9194, write_edge_to_open_high_ns=1.591, spacing_openlow_wlen_ns=0.1949, spacing_wlenlow_openhigh_ns=0.3985, write_disturb_mv=25.52, reset_moves_mv=35.88, idle_moves_mv=32.56, retrigger_mv=15.73, clk_cin_ff=32.73, energy_fj=753.6

## ff, 1.08 V, -40 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ff --at vdd=1.08 --at temp=-40 -j 4 --out build/crossings/ff_1.08_-40` (figures read from the run folders)

- word: vpre_first_mv=576.8, vpre_mv=577, vpre_after_match_mv=577.1, pre_spread_mv=0.1839, droop_mv=24.16, margin_mv=552.2, dist_full_mv=404.3, dist_miss_mv=141.8, ml_full_mv=552.8, ref_mv=148.5, ml_miss_mv=0.5878, match_full=0.9997, match_miss=0.0004089, match_full_hold=1, match_miss_hold=0.002702, t_lat_ns=1.657, t_match_ns=0.1971, e_miss_fj=89.84, e_full_fj=77.92, e_ml_miss_fj=31.57, e_ref_miss_fj=19.67, e_latch_miss_fj=38.6, e_ml_full_fj=10.31, e_ref_full_fj=19.89, e_latch_full_fj=47.72, i_idle_ua=4.918, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=577.1, ml_idle_mv=577.7, ref_idle_mv=577.7, ml_ref_idle_mv=-0.0059, ml_ref_clocked_mv=-0.3877, droop_mv=20.37, margin_mv=556.7, dist_full_mv=404.9, dist_miss_mv=142, match_full=1.001, match_miss=0.0004272, i_idle_ua=4.834, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.4369, t_lat1_ns=0.4591, t_lat2_ns=0.4853, t_lat3_ns=0.5225, t_lat4_ns=0.558, t_lat5_ns=0.6288, t_lat6_ns=0.7334, t_lat7_ns=0.902, t_reset_ns=0.1626, t_reset_max_ns=0.1626, min_step_ps=22.15, t_lat4_real_ns=0.5403, t_reset_real_ns=0.1361, lat_rise_ns=0.0698, lat_fall_ns=0.1618, energy_fj=259.3, lat_charge_fc=115.7, lat_energy_fj=124.9
- slew: t_sl_ns=0.2153, t_slb_ns=0.2152, t_sl_off_ns=0.2051, t_slb_off_ns=0.2051, rise_sl_ns=0.09102, fall_sl_ns=0.07673, fall_slb_ns=0.07673, glitch_mv=0.6778, slen_cin_ff=3.985
- timer: edge_to_open_low_ns=0.07806, edge_to_pre_low_ns=0.09226, edge_to_srst_high_ns=0.1012, edge_to_srst_low_ns=0.245, edge_to_slen_high_ns=0.3508, edge_to_start_high_ns=0.311, edge_to_sl_high_ns=0.5724, edge_to_lat_high_ns=0.8611, edge_to_done_code4_ns=1.098, edge_to_slen_low_ns=1.274, edge_to_lat_low_ns=1.397, edge_to_pre_high_ns=1.687, edge_to_open_high_ns=2.092, edge_to_lat_high_code7_ns=1.202, edge_to_done_code7_ns=1.436, edge_to_pre_high_code7_ns=2.026, edge_to_open_high_code7_ns=2.429, edge_to_open_low_max_ns=0.07806, edge_to_slen_high_max_ns=0.3508, edge_to_start_high_max_ns=0.311, spacing_pre_slen_ns=0.2581, spacing_pre_start_ns=0.2184, spacing_srst_slen_ns=0.1056, spacing_srst_start_ns=0.06591, spacing_lat_done_ns=0.2341, spacing_latlow_prehigh_ns=0.2898, spacing_sllow_prehigh_ns=0.1958, spacing_prehigh_openhigh_ns=0.4035, srst_width_ns=0.1436, srst_peak_ratio=1.007, edge_to_done_ns=1.436, precharge_ns=3.405, min_period_ns=3.526, write_edge_to_open_low_ns=0.07472, write_edge_to_wlen_high_ns=0.2683, wlen_width_ns=0.7308, write_edge_to_open_high_ns=1.393, spacing_openlow_wlen_ns=0.1936, spacing_wlenlow_openhigh_ns=0.3939, write_disturb_mv=25.32, reset_moves_mv=37.26, idle_moves_mv=33.04, retrigger_mv=12.01, clk_cin_ff=32.84, energy_fj=735.2

## ff, 1.32 V, -40 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner ff --at vdd=1.32 --at temp=-40 -j 4 --out build/crossings/ff_1.32_-40` (figures read from the run folders)

- word: vpre_first_mv=780, vpre_mv=780, vpre_after_match_mv=780, pre_spread_mv=0.0576, droop_mv=27.47, margin_mv=720.6, dist_full_mv=433.2, dist_miss_mv=272.5, ml_full_mv=752.5, ref_mv=319.3, ml_miss_mv=31.92, match_full=1, match_miss=1.371e-05, match_full_hold=1, match_miss_hold=4.908e-07, t_lat_ns=1.034, t_match_ns=0.1353, e_miss_fj=152.5, e_full_fj=132, e_ml_miss_fj=55.95, e_ref_miss_fj=36.08, e_latch_miss_fj=60.44, e_ml_full_fj=21.2, e_ref_full_fj=36.35, e_latch_full_fj=74.45, i_idle_ua=7.391, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=780.2, ml_idle_mv=780.3, ref_idle_mv=780.3, ml_ref_idle_mv=-0.0048, ml_ref_clocked_mv=-0.0166, droop_mv=23.99, margin_mv=724.5, dist_full_mv=433.2, dist_miss_mv=272.6, match_full=1, match_miss=-8.61e-07, i_idle_ua=7.336, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.2794, t_lat1_ns=0.293, t_lat2_ns=0.3086, t_lat3_ns=0.3319, t_lat4_ns=0.3503, t_lat5_ns=0.3937, t_lat6_ns=0.4571, t_lat7_ns=0.5632, t_reset_ns=0.1151, t_reset_max_ns=0.1151, min_step_ps=13.63, t_lat4_real_ns=0.3378, t_reset_real_ns=0.09836, lat_rise_ns=0.0505, lat_fall_ns=0.1199, energy_fj=407.9, lat_charge_fc=145.3, lat_energy_fj=191.8
- slew: t_sl_ns=0.1433, t_slb_ns=0.1432, t_sl_off_ns=0.1357, t_slb_off_ns=0.1357, rise_sl_ns=0.06646, fall_sl_ns=0.05445, fall_slb_ns=0.05445, glitch_mv=0.8599, slen_cin_ff=4.032
- timer: edge_to_open_low_ns=0.05186, edge_to_pre_low_ns=0.0615, edge_to_srst_high_ns=0.06723, edge_to_srst_low_ns=0.1641, edge_to_slen_high_ns=0.234, edge_to_start_high_ns=0.2063, edge_to_sl_high_ns=0.3832, edge_to_lat_high_ns=0.5503, edge_to_done_code4_ns=0.704, edge_to_slen_low_ns=0.8258, edge_to_lat_low_ns=0.914, edge_to_pre_high_ns=1.108, edge_to_open_high_ns=1.371, edge_to_lat_high_code7_ns=0.7612, edge_to_done_code7_ns=0.9135, edge_to_pre_high_code7_ns=1.318, edge_to_open_high_code7_ns=1.58, edge_to_open_low_max_ns=0.05186, edge_to_slen_high_max_ns=0.234, edge_to_start_high_max_ns=0.2063, spacing_pre_slen_ns=0.1721, spacing_pre_start_ns=0.1446, spacing_srst_slen_ns=0.06969, spacing_srst_start_ns=0.04221, spacing_lat_done_ns=0.152, spacing_latlow_prehigh_ns=0.1944, spacing_sllow_prehigh_ns=0.1374, spacing_prehigh_openhigh_ns=0.2619, srst_width_ns=0.09671, srst_peak_ratio=0.9901, edge_to_done_ns=0.9135, precharge_ns=3.953, min_period_ns=2.818, write_edge_to_open_low_ns=0.04979, write_edge_to_wlen_high_ns=0.1761, wlen_width_ns=0.5363, write_edge_to_open_high_ns=0.9771, spacing_openlow_wlen_ns=0.1263, spacing_wlenlow_openhigh_ns=0.2646, write_disturb_mv=31.41, reset_moves_mv=43.24, idle_moves_mv=41.08, retrigger_mv=38.88, clk_cin_ff=33.83, energy_fj=1118

## sf, 1.32 V, -40 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner sf --at vdd=1.32 --at temp=-40 -j 4 --out build/crossings/sf_1.32_-40` (figures read from the run folders)

- word: vpre_first_mv=715.3, vpre_mv=715.7, vpre_after_match_mv=715.7, pre_spread_mv=0.0469, droop_mv=24.32, margin_mv=644.1, dist_full_mv=360.7, dist_miss_mv=266.9, ml_full_mv=691.3, ref_mv=330.6, ml_miss_mv=47.23, match_full=1, match_miss=1.278e-05, match_full_hold=1, match_miss_hold=3.457e-07, t_lat_ns=1.044, t_match_ns=0.1571, e_miss_fj=136.7, e_full_fj=119, e_ml_miss_fj=49.64, e_ref_miss_fj=29.67, e_latch_miss_fj=57.4, e_ml_full_fj=16.77, e_ref_full_fj=29.85, e_latch_full_fj=72.33, i_idle_ua=5.84, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=715.7, ml_idle_mv=715.8, ref_idle_mv=715.8, ml_ref_idle_mv=-0.0026, ml_ref_clocked_mv=-0.0467, droop_mv=21.3, margin_mv=647, dist_full_mv=361.1, dist_miss_mv=266.9, match_full=1, match_miss=-6.776e-06, i_idle_ua=5.803, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.3398, t_lat1_ns=0.3563, t_lat2_ns=0.3756, t_lat3_ns=0.4034, t_lat4_ns=0.4282, t_lat5_ns=0.4806, t_lat6_ns=0.5572, t_lat7_ns=0.681, t_reset_ns=0.142, t_reset_max_ns=0.142, min_step_ps=16.45, t_lat4_real_ns=0.4142, t_reset_real_ns=0.1171, lat_rise_ns=0.05556, lat_fall_ns=0.136, energy_fj=379.6, lat_charge_fc=138.3, lat_energy_fj=182.5
- slew: t_sl_ns=0.1684, t_slb_ns=0.1683, t_sl_off_ns=0.1621, t_slb_off_ns=0.1621, rise_sl_ns=0.07254, fall_sl_ns=0.06359, fall_slb_ns=0.06359, glitch_mv=0.7875, slen_cin_ff=3.912
- timer: edge_to_open_low_ns=0.06259, edge_to_pre_low_ns=0.07332, edge_to_srst_high_ns=0.07723, edge_to_srst_low_ns=0.1932, edge_to_slen_high_ns=0.2692, edge_to_start_high_ns=0.2393, edge_to_sl_high_ns=0.4429, edge_to_lat_high_ns=0.6608, edge_to_done_code4_ns=0.8442, edge_to_slen_low_ns=0.99, edge_to_lat_low_ns=1.094, edge_to_pre_high_ns=1.312, edge_to_open_high_ns=1.628, edge_to_lat_high_code7_ns=0.9113, edge_to_done_code7_ns=1.093, edge_to_pre_high_code7_ns=1.562, edge_to_open_high_code7_ns=1.876, edge_to_open_low_max_ns=0.06259, edge_to_slen_high_max_ns=0.2692, edge_to_start_high_max_ns=0.2393, spacing_pre_slen_ns=0.1955, spacing_pre_start_ns=0.1657, spacing_srst_slen_ns=0.07584, spacing_srst_start_ns=0.04604, spacing_lat_done_ns=0.1811, spacing_latlow_prehigh_ns=0.2188, spacing_sllow_prehigh_ns=0.1507, spacing_prehigh_openhigh_ns=0.3149, srst_width_ns=0.1158, srst_peak_ratio=1.005, edge_to_done_ns=1.093, precharge_ns=3.761, min_period_ns=3.062, write_edge_to_open_low_ns=0.0601, write_edge_to_wlen_high_ns=0.2051, wlen_width_ns=0.6246, write_edge_to_open_high_ns=1.138, spacing_openlow_wlen_ns=0.145, spacing_wlenlow_openhigh_ns=0.3079, write_disturb_mv=30.95, reset_moves_mv=40.56, idle_moves_mv=39.82, retrigger_mv=34.62, clk_cin_ff=32.37, energy_fj=1087

## fs, 1.32 V, 125 C

`signoff sim signoff/nascam.toml word idle delay slew timer --corner fs --at vdd=1.32 --at temp=125 -j 4 --out build/crossings/fs_1.32_125` (figures read from the run folders)

- word: vpre_first_mv=876.4, vpre_mv=877.9, vpre_after_match_mv=878.2, pre_spread_mv=0.2454, droop_mv=24.72, margin_mv=730.2, dist_full_mv=367.1, dist_miss_mv=344.5, ml_full_mv=853.2, ref_mv=486.1, ml_miss_mv=123, match_full=0.9992, match_miss=0.0001495, match_full_hold=1, match_miss_hold=5.417e-06, t_lat_ns=1.051, t_match_ns=0.196, e_miss_fj=132.6, e_full_fj=109.4, e_ml_miss_fj=49.5, e_ref_miss_fj=24.51, e_latch_miss_fj=58.62, e_ml_full_fj=12.31, e_ref_full_fj=24.71, e_latch_full_fj=72.42, i_idle_ua=4.047, search_errors=0, write_errors=0
- idle: vpre_clocked_mv=879.1, ml_idle_mv=879.9, ref_idle_mv=880.3, ml_ref_idle_mv=-0.3622, ml_ref_clocked_mv=-0.9465, droop_mv=21.85, margin_mv=734.8, dist_full_mv=371.8, dist_miss_mv=344.2, match_full=1.002, match_miss=9.291e-05, i_idle_ua=3.9, search_errors=0, write_errors=0
- delay: t_lat0_ns=0.373, t_lat1_ns=0.3908, t_lat2_ns=0.4105, t_lat3_ns=0.44, t_lat4_ns=0.4598, t_lat5_ns=0.5116, t_lat6_ns=0.5824, t_lat7_ns=0.6958, t_reset_ns=0.1582, t_reset_max_ns=0.1582, min_step_ps=17.79, t_lat4_real_ns=0.4403, t_reset_real_ns=0.1354, lat_rise_ns=0.09559, lat_fall_ns=0.1636, energy_fj=413.8, lat_charge_fc=142.6, lat_energy_fj=188.2
- slew: t_sl_ns=0.1975, t_slb_ns=0.1975, t_sl_off_ns=0.1837, t_slb_off_ns=0.1837, rise_sl_ns=0.1008, fall_sl_ns=0.0763, fall_slb_ns=0.07631, glitch_mv=0.8107, slen_cin_ff=3.824
- timer: edge_to_open_low_ns=0.0649, edge_to_pre_low_ns=0.07624, edge_to_srst_high_ns=0.08998, edge_to_srst_low_ns=0.2177, edge_to_slen_high_ns=0.3155, edge_to_start_high_ns=0.275, edge_to_sl_high_ns=0.5229, edge_to_lat_high_ns=0.7234, edge_to_done_code4_ns=0.9228, edge_to_slen_low_ns=1.084, edge_to_lat_low_ns=1.207, edge_to_pre_high_ns=1.486, edge_to_open_high_ns=1.844, edge_to_lat_high_code7_ns=0.9565, edge_to_done_code7_ns=1.155, edge_to_pre_high_code7_ns=1.719, edge_to_open_high_code7_ns=2.076, edge_to_open_low_max_ns=0.0649, edge_to_slen_high_max_ns=0.3155, edge_to_start_high_max_ns=0.275, spacing_pre_slen_ns=0.2387, spacing_pre_start_ns=0.1986, spacing_srst_slen_ns=0.09759, spacing_srst_start_ns=0.05731, spacing_lat_done_ns=0.1983, spacing_latlow_prehigh_ns=0.2797, spacing_sllow_prehigh_ns=0.2067, spacing_prehigh_openhigh_ns=0.3576, srst_width_ns=0.1275, srst_peak_ratio=0.962, edge_to_done_ns=1.155, precharge_ns=3.59, min_period_ns=3.219, write_edge_to_open_low_ns=0.06219, write_edge_to_wlen_high_ns=0.2329, wlen_width_ns=0.81, write_edge_to_open_high_ns=1.42, spacing_openlow_wlen_ns=0.1707, spacing_wlenlow_openhigh_ns=0.3771, write_disturb_mv=32.99, reset_moves_mv=50.25, idle_moves_mv=42.2, retrigger_mv=24.58, clk_cin_ff=32.15, energy_fj=1102
