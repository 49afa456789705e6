nascam trim replica: two words with the array's searchline, sense and control loads, and a LAT copy for every code

.include $ROOT/cells/cam_word.spice
.include $ROOT/benches/replica_stimulus.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=7
* Compare-device gates of the 14 words left out, about 0.35 fF each on every searchline
.param c_gates=4.9f
* Matchline of a loading sense amplifier: wire 11 fF, 32 compare junctions and the input gate, about 30 fF
.param c_ml=30f

.subckt replica_core CLK RST_N SEARCHQ KEYQ0 KEYQ1 KEYQ2 KEYQ3 KEYQ4 KEYQ5 KEYQ6 KEYQ7 KEYQ8 KEYQ9 KEYQ10 KEYQ11 KEYQ12 KEYQ13 KEYQ14 KEYQ15 TRIM0 TRIM1 TRIM2 MATCH0 MATCH1 VDD VSS
xtimer CLK RST_N SEARCHQ VSS lat pre srst slen start emp wlen open VDD VSS search_timer
xdelay start TRIM0 TRIM1 TRIM2 lat VDD VSS delay_line
cw_pre pre VSS 16f
cw_srst srst VSS 16f
cw_slen slen VSS 16f
cw_lat lat VSS 16f
cl_wlen wlen VSS 10f
cl_open open VSS 60f

* SEARCHLINES
* Column wire as in the core, plus the compare gates of the 15 words that the replica leaves out.
xsl0 KEYQ0 slen sl0 slb0 VDD VSS sl_driver
xsl1 KEYQ1 slen sl1 slb1 VDD VSS sl_driver
xsl2 KEYQ2 slen sl2 slb2 VDD VSS sl_driver
xsl3 KEYQ3 slen sl3 slb3 VDD VSS sl_driver
xsl4 KEYQ4 slen sl4 slb4 VDD VSS sl_driver
xsl5 KEYQ5 slen sl5 slb5 VDD VSS sl_driver
xsl6 KEYQ6 slen sl6 slb6 VDD VSS sl_driver
xsl7 KEYQ7 slen sl7 slb7 VDD VSS sl_driver
xsl8 KEYQ8 slen sl8 slb8 VDD VSS sl_driver
xsl9 KEYQ9 slen sl9 slb9 VDD VSS sl_driver
xsl10 KEYQ10 slen sl10 slb10 VDD VSS sl_driver
xsl11 KEYQ11 slen sl11 slb11 VDD VSS sl_driver
xsl12 KEYQ12 slen sl12 slb12 VDD VSS sl_driver
xsl13 KEYQ13 slen sl13 slb13 VDD VSS sl_driver
xsl14 KEYQ14 slen sl14 slb14 VDD VSS sl_driver
xsl15 KEYQ15 slen sl15 slb15 VDD VSS sl_driver
cw_sl0 sl0 VSS {10f + c_gates}
cw_slb0 slb0 VSS {10f + c_gates}
cw_sl1 sl1 VSS {10f + c_gates}
cw_slb1 slb1 VSS {10f + c_gates}
cw_sl2 sl2 VSS {10f + c_gates}
cw_slb2 slb2 VSS {10f + c_gates}
cw_sl3 sl3 VSS {10f + c_gates}
cw_slb3 slb3 VSS {10f + c_gates}
cw_sl4 sl4 VSS {10f + c_gates}
cw_slb4 slb4 VSS {10f + c_gates}
cw_sl5 sl5 VSS {10f + c_gates}
cw_slb5 slb5 VSS {10f + c_gates}
cw_sl6 sl6 VSS {10f + c_gates}
cw_slb6 slb6 VSS {10f + c_gates}
cw_sl7 sl7 VSS {10f + c_gates}
cw_slb7 slb7 VSS {10f + c_gates}
cw_sl8 sl8 VSS {10f + c_gates}
cw_slb8 slb8 VSS {10f + c_gates}
cw_sl9 sl9 VSS {10f + c_gates}
cw_slb9 slb9 VSS {10f + c_gates}
cw_sl10 sl10 VSS {10f + c_gates}
cw_slb10 slb10 VSS {10f + c_gates}
cw_sl11 sl11 VSS {10f + c_gates}
cw_slb11 slb11 VSS {10f + c_gates}
cw_sl12 sl12 VSS {10f + c_gates}
cw_slb12 slb12 VSS {10f + c_gates}
cw_sl13 sl13 VSS {10f + c_gates}
cw_slb13 slb13 VSS {10f + c_gates}
cw_sl14 sl14 VSS {10f + c_gates}
cw_slb14 slb14 VSS {10f + c_gates}
cw_sl15 sl15 VSS {10f + c_gates}
cw_slb15 slb15 VSS {10f + c_gates}

* THE WORDS
* Word 0 matches the key in full, word 1 misses it in its last bit.
xw0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 VSS pre srst lat slen emp MATCH0 VDD VSS cam_word
xw1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 VSS pre srst lat slen emp MATCH1 VDD VSS cam_word

* LAT OF EVERY CODE
* Eight copies of the delay line, one a code, started with the timer's START through one buffer and loaded by
* the LAT wire alone. The code-7 copy beside the loaded line at code 7 gives the delay that the sense
* amplifiers add, the same for every code.
xb_start startc start VDD VSS sg13g2_buf_4
xcode0 startc VSS VSS VSS lat0 VDD VSS delay_line
xcode1 startc VDD VSS VSS lat1 VDD VSS delay_line
xcode2 startc VSS VDD VSS lat2 VDD VSS delay_line
xcode3 startc VDD VDD VSS lat3 VDD VSS delay_line
xcode4 startc VSS VSS VDD lat4 VDD VSS delay_line
xcode5 startc VDD VSS VDD lat5 VDD VSS delay_line
xcode6 startc VSS VDD VDD lat6 VDD VSS delay_line
xcode7 startc VDD VDD VDD lat7 VDD VSS delay_line
cw_lat0 lat0 VSS 16f
cw_lat1 lat1 VSS 16f
cw_lat2 lat2 VSS 16f
cw_lat3 lat3 VSS 16f
cw_lat4 lat4 VSS 16f
cw_lat5 lat5 VSS 16f
cw_lat6 lat6 VSS 16f
cw_lat7 lat7 VSS 16f

* SENSE LOADS
* Fourteen more sense amplifiers load PRE, SRST, LAT and SLEN as in the core; each holds a full-match line.
xsa2 ml2 pre srst lat slen emp match2 VDD VSS mlsa
cl_ml2 ml2 VSS {c_ml}
cl_match2 match2 VSS 8f
xsa3 ml3 pre srst lat slen emp match3 VDD VSS mlsa
cl_ml3 ml3 VSS {c_ml}
cl_match3 match3 VSS 8f
xsa4 ml4 pre srst lat slen emp match4 VDD VSS mlsa
cl_ml4 ml4 VSS {c_ml}
cl_match4 match4 VSS 8f
xsa5 ml5 pre srst lat slen emp match5 VDD VSS mlsa
cl_ml5 ml5 VSS {c_ml}
cl_match5 match5 VSS 8f
xsa6 ml6 pre srst lat slen emp match6 VDD VSS mlsa
cl_ml6 ml6 VSS {c_ml}
cl_match6 match6 VSS 8f
xsa7 ml7 pre srst lat slen emp match7 VDD VSS mlsa
cl_ml7 ml7 VSS {c_ml}
cl_match7 match7 VSS 8f
xsa8 ml8 pre srst lat slen emp match8 VDD VSS mlsa
cl_ml8 ml8 VSS {c_ml}
cl_match8 match8 VSS 8f
xsa9 ml9 pre srst lat slen emp match9 VDD VSS mlsa
cl_ml9 ml9 VSS {c_ml}
cl_match9 match9 VSS 8f
xsa10 ml10 pre srst lat slen emp match10 VDD VSS mlsa
cl_ml10 ml10 VSS {c_ml}
cl_match10 match10 VSS 8f
xsa11 ml11 pre srst lat slen emp match11 VDD VSS mlsa
cl_ml11 ml11 VSS {c_ml}
cl_match11 match11 VSS 8f
xsa12 ml12 pre srst lat slen emp match12 VDD VSS mlsa
cl_ml12 ml12 VSS {c_ml}
cl_match12 match12 VSS 8f
xsa13 ml13 pre srst lat slen emp match13 VDD VSS mlsa
cl_ml13 ml13 VSS {c_ml}
cl_match13 match13 VSS 8f
xsa14 ml14 pre srst lat slen emp match14 VDD VSS mlsa
cl_ml14 ml14 VSS {c_ml}
cl_match14 match14 VSS 8f
xsa15 ml15 pre srst lat slen emp match15 VDD VSS mlsa
cl_ml15 ml15 VSS {c_ml}
cl_match15 match15 VSS 8f
.ends replica_core

* SUPPLIES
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

* DEVICE UNDER TEST
xcore clk rst_n searchq keyq0 keyq1 keyq2 keyq3 keyq4 keyq5 keyq6 keyq7 keyq8 keyq9 keyq10 keyq11 keyq12 keyq13 keyq14 keyq15 trim0 trim1 trim2 match0 match1 vdd 0 replica_core
xl_match0 match0_b match0 vdrv 0 sg13g2_inv_1
cl_match0 match0 0 8f
xl_match1 match1_b match1 vdrv 0 sg13g2_inv_1
cl_match1 match1 0 8f
.end
