.param code=4

* SUPPLIES
* The core's own supply is measured; bench drivers and loads have theirs.
v_vdd vdd 0 {vdd}
v_drv vdrv 0 {vdd}

* INPUT DRIVERS
xb_clk clk in_clk vdrv 0 sg13g2_buf_4
xb_rst_n rst_n in_rst_n vdrv 0 sg13g2_buf_2
xb_searchq searchq in_searchq vdrv 0 sg13g2_buf_2
xb_keyq0 keyq0 in_keyq0 vdrv 0 sg13g2_buf_2
xb_keyq1 keyq1 in_keyq1 vdrv 0 sg13g2_buf_2
xb_keyq2 keyq2 in_keyq2 vdrv 0 sg13g2_buf_2
xb_keyq3 keyq3 in_keyq3 vdrv 0 sg13g2_buf_2
xb_keyq4 keyq4 in_keyq4 vdrv 0 sg13g2_buf_2
xb_keyq5 keyq5 in_keyq5 vdrv 0 sg13g2_buf_2
xb_keyq6 keyq6 in_keyq6 vdrv 0 sg13g2_buf_2
xb_keyq7 keyq7 in_keyq7 vdrv 0 sg13g2_buf_2
xb_keyq8 keyq8 in_keyq8 vdrv 0 sg13g2_buf_2
xb_keyq9 keyq9 in_keyq9 vdrv 0 sg13g2_buf_2
xb_keyq10 keyq10 in_keyq10 vdrv 0 sg13g2_buf_2
xb_keyq11 keyq11 in_keyq11 vdrv 0 sg13g2_buf_2
xb_keyq12 keyq12 in_keyq12 vdrv 0 sg13g2_buf_2
xb_keyq13 keyq13 in_keyq13 vdrv 0 sg13g2_buf_2
xb_keyq14 keyq14 in_keyq14 vdrv 0 sg13g2_buf_2
xb_keyq15 keyq15 in_keyq15 vdrv 0 sg13g2_buf_2

* TRIM CODE
v_trim0 in_trim0 0 {vdd*(code - 2*floor(code/2))}
v_trim1 in_trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
v_trim2 in_trim2 0 {vdd*floor(code/4)}
xb_trim0 trim0 in_trim0 vdrv 0 sg13g2_buf_2
xb_trim1 trim1 in_trim1 vdrv 0 sg13g2_buf_2
xb_trim2 trim2 in_trim2 vdrv 0 sg13g2_buf_2

* WRITE PATH AT REST
* No write here: wordlines low, bitlines held by a bench driver.
xb_bl0 bl_low 0 vdrv 0 sg13g2_buf_2
xb_bl1 bl_high vdrv vdrv 0 sg13g2_buf_2

* DEVICE UNDER TEST
xcore clk rst_n searchq 0 keyq0 keyq1 keyq2 keyq3 keyq4 keyq5 keyq6 keyq7 keyq8 keyq9 keyq10 keyq11 keyq12 keyq13 keyq14 keyq15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_low bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high bl_high trim0 trim1 trim2 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 wlen open vdd 0 nascam_core

* OUTPUT LOADS
* Each MATCH sees one encoder gate and its wire; WLEN and OPEN see the logic's latches.
xl_match0 match0_b match0 vdrv 0 sg13g2_inv_1
cl_match0 match0 0 8f
xl_match1 match1_b match1 vdrv 0 sg13g2_inv_1
cl_match1 match1 0 8f
xl_match2 match2_b match2 vdrv 0 sg13g2_inv_1
cl_match2 match2 0 8f
xl_match3 match3_b match3 vdrv 0 sg13g2_inv_1
cl_match3 match3 0 8f
xl_match4 match4_b match4 vdrv 0 sg13g2_inv_1
cl_match4 match4 0 8f
xl_match5 match5_b match5 vdrv 0 sg13g2_inv_1
cl_match5 match5 0 8f
xl_match6 match6_b match6 vdrv 0 sg13g2_inv_1
cl_match6 match6 0 8f
xl_match7 match7_b match7 vdrv 0 sg13g2_inv_1
cl_match7 match7 0 8f
xl_match8 match8_b match8 vdrv 0 sg13g2_inv_1
cl_match8 match8 0 8f
xl_match9 match9_b match9 vdrv 0 sg13g2_inv_1
cl_match9 match9 0 8f
xl_match10 match10_b match10 vdrv 0 sg13g2_inv_1
cl_match10 match10 0 8f
xl_match11 match11_b match11 vdrv 0 sg13g2_inv_1
cl_match11 match11 0 8f
xl_match12 match12_b match12 vdrv 0 sg13g2_inv_1
cl_match12 match12 0 8f
xl_match13 match13_b match13 vdrv 0 sg13g2_inv_1
cl_match13 match13 0 8f
xl_match14 match14_b match14 vdrv 0 sg13g2_inv_1
cl_match14 match14 0 8f
xl_match15 match15_b match15 vdrv 0 sg13g2_inv_1
cl_match15 match15 0 8f
cl_wlen wlen 0 10f
cl_open open 0 60f
