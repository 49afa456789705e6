search_timer: cycle ordering from reset through a write and three searches

VDD VDD 0 {vdd}
VSS VSS 0 0
VDDT vddt 0 {vdd}

* STIMULUS
* Edges every 5 ns from 2 ns, CLK high for 2.5 ns. RST_N is low over the first two edges (with SEARCH
* high, which must be ignored) and rises at 10.5 ns. Then a write at 12 ns, searches at 17, 22 and 27 ns
* (code 4, code 4, code 7) and an idle edge at 32 ns. SEARCH, WE and TRIM change in the clock's low phase.
VCLK clk_src 0 pwl(0 0 1.975n 0 2.025n {vdd} 4.475n {vdd} 4.525n 0 6.975n 0 7.025n {vdd} 9.475n {vdd} 9.525n 0 11.975n 0 12.025n {vdd} 14.475n {vdd} 14.525n 0 16.975n 0 17.025n {vdd} 19.475n {vdd} 19.525n 0 21.975n 0 22.025n {vdd} 24.475n {vdd} 24.525n 0 26.975n 0 27.025n {vdd} 29.475n {vdd} 29.525n 0 31.975n 0 32.025n {vdd} 34.475n {vdd} 34.525n 0)
VRST rst_src 0 pwl(0 0 10.500n 0 10.550n {vdd})
VSEARCH search_src 0 pwl(0 {vdd} 9.500n {vdd} 9.550n 0 14.500n 0 14.550n {vdd} 29.500n {vdd} 29.550n 0)
VWE we_src 0 pwl(0 0 9.500n 0 9.550n {vdd} 14.500n {vdd} 14.550n 0)
VTRIM01 trim01_src 0 pwl(0 0 24.500n 0 24.550n {vdd})
VTRIM2 trim2_src 0 pwl(0 {vdd})
xbclk clk_buf clk_src VDD VSS sg13g2_buf_4
VCLKI clk_buf clk 0
xbrst rst_n rst_src VDD VSS sg13g2_buf_2
xbsearch search search_src VDD VSS sg13g2_buf_2
xbwe we we_src VDD VSS sg13g2_buf_2
xbtrim0 trim0 trim01_src VDD VSS sg13g2_buf_2
xbtrim1 trim1 trim01_src VDD VSS sg13g2_buf_2
xbtrim2 trim2 trim2_src VDD VSS sg13g2_buf_2

* CAPTURE LATCHES AND LATCH GATES
* As in the logic: OPEN drives the two operation latches and the two AND gates that open the 16 key
* latches and the 20 write-data and address latches (about 2.3 fF a latch gate), over 100 um of wire.
xlsearch searchq search open VDD VSS sg13g2_dlhq_1
xlwe weq we open VDD VSS sg13g2_dlhq_1
xkeyopen key_open open search VDD VSS sg13g2_and2_2
xwropen wr_open open we VDD VSS sg13g2_and2_2
ckeyopen key_open VSS 37f
cwropen wr_open VSS 46f
cw_open open VSS 20f

* DEVICES UNDER TEST
* The timer has its own supply VDDT, so its energy is read alone.
xtimer clk rst_n searchq weq lat pre srst slen start emp wlen open vddt VSS search_timer
xdelay start trim0 trim1 trim2 lat VDD VSS delay_line

* CONTROL WIRES
* As in the core: each control line runs the sense-amplifier column and about 30 um from the timer.
cw_pre pre VSS 16f
cw_srst srst VSS 16f
cw_slen slen VSS 16f
cw_lat lat VSS 16f
cw_emp emp VSS 20f

* SEARCHLINE DRIVERS
* All 16, each on its 25 fF column. Driver 0's SL is measured; with its key high it follows SLEN.
xsl0 VDD slen sl slb VDD VSS sl_driver
csl0 sl VSS 25f
cslb0 slb VSS 25f
xsl1 VDD slen sl1 slb1 VDD VSS sl_driver
csl1 sl1 VSS 25f
cslb1 slb1 VSS 25f
xsl2 VDD slen sl2 slb2 VDD VSS sl_driver
csl2 sl2 VSS 25f
cslb2 slb2 VSS 25f
xsl3 VDD slen sl3 slb3 VDD VSS sl_driver
csl3 sl3 VSS 25f
cslb3 slb3 VSS 25f
xsl4 VDD slen sl4 slb4 VDD VSS sl_driver
csl4 sl4 VSS 25f
cslb4 slb4 VSS 25f
xsl5 VDD slen sl5 slb5 VDD VSS sl_driver
csl5 sl5 VSS 25f
cslb5 slb5 VSS 25f
xsl6 VDD slen sl6 slb6 VDD VSS sl_driver
csl6 sl6 VSS 25f
cslb6 slb6 VSS 25f
xsl7 VDD slen sl7 slb7 VDD VSS sl_driver
csl7 sl7 VSS 25f
cslb7 slb7 VSS 25f
xsl8 VDD slen sl8 slb8 VDD VSS sl_driver
csl8 sl8 VSS 25f
cslb8 slb8 VSS 25f
xsl9 VDD slen sl9 slb9 VDD VSS sl_driver
csl9 sl9 VSS 25f
cslb9 slb9 VSS 25f
xsl10 VDD slen sl10 slb10 VDD VSS sl_driver
csl10 sl10 VSS 25f
cslb10 slb10 VSS 25f
xsl11 VDD slen sl11 slb11 VDD VSS sl_driver
csl11 sl11 VSS 25f
cslb11 slb11 VSS 25f
xsl12 VDD slen sl12 slb12 VDD VSS sl_driver
csl12 sl12 VSS 25f
cslb12 slb12 VSS 25f
xsl13 VDD slen sl13 slb13 VDD VSS sl_driver
csl13 sl13 VSS 25f
cslb13 slb13 VSS 25f
xsl14 VDD slen sl14 slb14 VDD VSS sl_driver
csl14 sl14 VSS 25f
cslb14 slb14 VSS 25f
xsl15 VDD slen sl15 slb15 VDD VSS sl_driver
csl15 sl15 VSS 25f
cslb15 slb15 VSS 25f

* SENSE AMPLIFIERS
* All 16 on PRE, SRST, LAT, SLEN and EMP (two emptying gates each, 32 on EMP). Each matchline is its wire and
* 16 cells, about 28 fF; words 1 to 15
* miss through one compare stack on SL, word 0 matches. Each MATCH sees an encoder gate and its wire.
xsa0 ml0 pre srst lat slen emp match0 VDD VSS mlsa
cml0 ml0 VSS 28f
xenc0 matchb0 match0 VDD VSS sg13g2_inv_1
cmatch0 match0 VSS 8f
xsa1 ml1 pre srst lat slen emp match1 VDD VSS mlsa
cml1 ml1 VSS 28f
xmc1 ml1 VDD mc1 VSS sg13_lv_nmos w=0.15u l=0.13u
xms1 mc1 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc1 matchb1 match1 VDD VSS sg13g2_inv_1
cmatch1 match1 VSS 8f
xsa2 ml2 pre srst lat slen emp match2 VDD VSS mlsa
cml2 ml2 VSS 28f
xmc2 ml2 VDD mc2 VSS sg13_lv_nmos w=0.15u l=0.13u
xms2 mc2 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc2 matchb2 match2 VDD VSS sg13g2_inv_1
cmatch2 match2 VSS 8f
xsa3 ml3 pre srst lat slen emp match3 VDD VSS mlsa
cml3 ml3 VSS 28f
xmc3 ml3 VDD mc3 VSS sg13_lv_nmos w=0.15u l=0.13u
xms3 mc3 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc3 matchb3 match3 VDD VSS sg13g2_inv_1
cmatch3 match3 VSS 8f
xsa4 ml4 pre srst lat slen emp match4 VDD VSS mlsa
cml4 ml4 VSS 28f
xmc4 ml4 VDD mc4 VSS sg13_lv_nmos w=0.15u l=0.13u
xms4 mc4 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc4 matchb4 match4 VDD VSS sg13g2_inv_1
cmatch4 match4 VSS 8f
xsa5 ml5 pre srst lat slen emp match5 VDD VSS mlsa
cml5 ml5 VSS 28f
xmc5 ml5 VDD mc5 VSS sg13_lv_nmos w=0.15u l=0.13u
xms5 mc5 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc5 matchb5 match5 VDD VSS sg13g2_inv_1
cmatch5 match5 VSS 8f
xsa6 ml6 pre srst lat slen emp match6 VDD VSS mlsa
cml6 ml6 VSS 28f
xmc6 ml6 VDD mc6 VSS sg13_lv_nmos w=0.15u l=0.13u
xms6 mc6 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc6 matchb6 match6 VDD VSS sg13g2_inv_1
cmatch6 match6 VSS 8f
xsa7 ml7 pre srst lat slen emp match7 VDD VSS mlsa
cml7 ml7 VSS 28f
xmc7 ml7 VDD mc7 VSS sg13_lv_nmos w=0.15u l=0.13u
xms7 mc7 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc7 matchb7 match7 VDD VSS sg13g2_inv_1
cmatch7 match7 VSS 8f
xsa8 ml8 pre srst lat slen emp match8 VDD VSS mlsa
cml8 ml8 VSS 28f
xmc8 ml8 VDD mc8 VSS sg13_lv_nmos w=0.15u l=0.13u
xms8 mc8 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc8 matchb8 match8 VDD VSS sg13g2_inv_1
cmatch8 match8 VSS 8f
xsa9 ml9 pre srst lat slen emp match9 VDD VSS mlsa
cml9 ml9 VSS 28f
xmc9 ml9 VDD mc9 VSS sg13_lv_nmos w=0.15u l=0.13u
xms9 mc9 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc9 matchb9 match9 VDD VSS sg13g2_inv_1
cmatch9 match9 VSS 8f
xsa10 ml10 pre srst lat slen emp match10 VDD VSS mlsa
cml10 ml10 VSS 28f
xmc10 ml10 VDD mc10 VSS sg13_lv_nmos w=0.15u l=0.13u
xms10 mc10 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc10 matchb10 match10 VDD VSS sg13g2_inv_1
cmatch10 match10 VSS 8f
xsa11 ml11 pre srst lat slen emp match11 VDD VSS mlsa
cml11 ml11 VSS 28f
xmc11 ml11 VDD mc11 VSS sg13_lv_nmos w=0.15u l=0.13u
xms11 mc11 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc11 matchb11 match11 VDD VSS sg13g2_inv_1
cmatch11 match11 VSS 8f
xsa12 ml12 pre srst lat slen emp match12 VDD VSS mlsa
cml12 ml12 VSS 28f
xmc12 ml12 VDD mc12 VSS sg13_lv_nmos w=0.15u l=0.13u
xms12 mc12 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc12 matchb12 match12 VDD VSS sg13g2_inv_1
cmatch12 match12 VSS 8f
xsa13 ml13 pre srst lat slen emp match13 VDD VSS mlsa
cml13 ml13 VSS 28f
xmc13 ml13 VDD mc13 VSS sg13_lv_nmos w=0.15u l=0.13u
xms13 mc13 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc13 matchb13 match13 VDD VSS sg13g2_inv_1
cmatch13 match13 VSS 8f
xsa14 ml14 pre srst lat slen emp match14 VDD VSS mlsa
cml14 ml14 VSS 28f
xmc14 ml14 VDD mc14 VSS sg13_lv_nmos w=0.15u l=0.13u
xms14 mc14 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc14 matchb14 match14 VDD VSS sg13g2_inv_1
cmatch14 match14 VSS 8f
xsa15 ml15 pre srst lat slen emp match15 VDD VSS mlsa
cml15 ml15 VSS 28f
xmc15 ml15 VDD mc15 VSS sg13_lv_nmos w=0.15u l=0.13u
xms15 mc15 sl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenc15 matchb15 match15 VDD VSS sg13g2_inv_1
cmatch15 match15 VSS 8f

* MODEL LINE
* The heaviest line the emptying pulse must clear: 40 fF behind a 1/0.13 um precharge device on PRE and the
* word's emptying path, 0.6/0.13 um on EMP (the 33rd gate on EMP) in series with 0.6/0.13 um on PRE's own
* inverter. It is precharged in reset and nothing else pulls it down, so each search empties it from the full
* precharged level, as a full-match line.
xmlpre VDD pre mline VSS sg13_lv_nmos w=1u l=0.13u
xmlemp mline emp mlcut VSS sg13_lv_nmos w=0.6u l=0.13u
xmlcut mlcut mlpreb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmlinvp mlpreb pre VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmlinvn mlpreb pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u
cmline mline VSS 40f

* WRITE ENABLE
* One cell input and wire.
cwlen wlen VSS 10f
xiwlen wlenb wlen VDD VSS sg13g2_inv_1

.save i(VCLKI) v(clk) v(rst_n) v(searchq) v(weq) v(pre) v(srst) v(slen) v(start) v(lat) v(wlen) v(open) v(sl) v(xtimer.done) v(emp) v(mline) v(VDD) i(VDDT)
.tran 5p 36n

.control
run
meas tran vsup find v(VDD) at=1n
let vh = 0.5 * vsup
let vl = 0.1 * vsup
* nothing moves while RST_N is low (edges at 2 and 7 ns with SEARCH high)
meas tran rmin_pre min v(pre) from=1n to=10.4n
let rdev_pre = vsup - rmin_pre
meas tran rmin_srst min v(srst) from=1n to=10.4n
let rdev_srst = vsup - rmin_srst
meas tran rmin_open min v(open) from=1n to=10.4n
let rdev_open = vsup - rmin_open
meas tran rmax_slen max v(slen) from=1n to=10.4n
let rdev_slen = rmax_slen
meas tran rmax_start max v(start) from=1n to=10.4n
let rdev_start = rmax_start
meas tran rmax_wlen max v(wlen) from=1n to=10.4n
let rdev_wlen = rmax_wlen
meas tran rmax_lat max v(lat) from=1n to=10.4n
let rdev_lat = rmax_lat
let reset_moves_mv = 1000 * max(max(max(rdev_pre, rdev_srst), max(rdev_open, rdev_slen)), max(max(rdev_start, rdev_wlen), rdev_lat))
meas tran imin_pre min v(pre) from=31.5n to=36n
let idev_pre = vsup - imin_pre
meas tran imax_srst max v(srst) from=31.5n to=36n
let idev_srst = imax_srst
meas tran imin_open min v(open) from=31.5n to=36n
let idev_open = vsup - imin_open
meas tran imax_slen max v(slen) from=31.5n to=36n
let idev_slen = imax_slen
meas tran imax_wlen max v(wlen) from=31.5n to=36n
let idev_wlen = imax_wlen
meas tran imax_lat max v(lat) from=31.5n to=36n
let idev_lat = imax_lat
let idle_moves_mv = 1000 * max(max(max(idev_pre, idev_srst), max(idev_open, idev_slen)), max(idev_wlen, idev_lat))
meas tran ew when v(clk)=$&vh rise=1 td=11.5n
meas tran w_openl when v(open)=$&vh fall=1 td=11.5n
meas tran w_wlenh when v(wlen)=$&vh rise=1 td=11.5n
meas tran w_wlenl when v(wlen)=$&vh fall=1 td=11.5n
meas tran w_openh when v(open)=$&vh rise=1 td=11.5n
meas tran w_premin min v(pre) from=11.5n to=16.5n
meas tran w_slenmax max v(slen) from=11.5n to=16.5n
meas tran w_srstmax max v(srst) from=11.5n to=16.5n
let write_edge_to_open_low_ns = 1e9 * (w_openl - ew)
let write_edge_to_wlen_high_ns = 1e9 * (w_wlenh - ew)
let wlen_width_ns = 1e9 * (w_wlenl - w_wlenh)
let write_edge_to_open_high_ns = 1e9 * (w_openh - ew)
let spacing_openlow_wlen_ns = 1e9 * (w_wlenh - w_openl)
let spacing_wlenlow_openhigh_ns = 1e9 * (w_openh - w_wlenl)
let write_disturb_mv = 1000 * max(max(vsup - w_premin, w_slenmax), w_srstmax)
meas tran e1 when v(clk)=$&vh rise=1 td=16.5n
meas tran s1_openl when v(open)=$&vh fall=1 td=16.5n
meas tran s1_prel when v(pre)=$&vh fall=1 td=16.5n
meas tran s1_srsth when v(srst)=$&vh rise=1 td=16.5n
meas tran s1_srstl when v(srst)=$&vh fall=1 td=16.5n
meas tran s1_slenh when v(slen)=$&vh rise=1 td=16.5n
meas tran s1_starth when v(start)=$&vh rise=1 td=16.5n
meas tran s1_lath when v(lat)=$&vh rise=1 td=16.5n
meas tran s1_done when v(xtimer.done)=$&vh rise=1 td=16.5n
meas tran s1_slenl when v(slen)=$&vh fall=1 td=16.5n
meas tran s1_startl when v(start)=$&vh fall=1 td=16.5n
meas tran s1_latl when v(lat)=$&vh fall=1 td=16.5n
meas tran s1_sll when v(sl)=$&vl fall=1 td=16.5n
meas tran s1_preh when v(pre)=$&vh rise=1 td=16.5n
let v9 = 0.9 * vsup
meas tran s1_slh when v(sl)=$&v9 rise=1 td=16.5n
meas tran s1_openh when v(open)=$&vh rise=1 td=16.5n
let edge_to_open_low_ns_1 = 1e9 * (s1_openl - e1)
let edge_to_pre_low_ns_1 = 1e9 * (s1_prel - e1)
let edge_to_srst_high_ns_1 = 1e9 * (s1_srsth - e1)
let edge_to_srst_low_ns_1 = 1e9 * (s1_srstl - e1)
let edge_to_slen_high_ns_1 = 1e9 * (s1_slenh - e1)
let edge_to_start_high_ns_1 = 1e9 * (s1_starth - e1)
let edge_to_lat_high_ns_1 = 1e9 * (s1_lath - e1)
let edge_to_done_ns_1 = 1e9 * (s1_done - e1)
let edge_to_slen_low_ns_1 = 1e9 * (s1_slenl - e1)
let edge_to_lat_low_ns_1 = 1e9 * (s1_latl - e1)
let edge_to_pre_high_ns_1 = 1e9 * (s1_preh - e1)
let edge_to_open_high_ns_1 = 1e9 * (s1_openh - e1)
let edge_to_sl_high_ns_1 = 1e9 * (s1_slh - e1)
let sp_pre_slen_1 = 1e9 * (s1_slenh - s1_prel)
let sp_pre_start_1 = 1e9 * (s1_starth - s1_prel)
let sp_srst_slen_1 = 1e9 * (s1_slenh - s1_srstl)
let sp_srst_start_1 = 1e9 * (s1_starth - s1_srstl)
let sp_lat_done_1 = 1e9 * (s1_done - s1_lath)
let sp_latlow_prehigh_1 = 1e9 * (s1_preh - s1_latl)
let sp_sllow_prehigh_1 = 1e9 * (s1_preh - s1_sll)
let sp_prehigh_openhigh_1 = 1e9 * (s1_openh - s1_preh)
let srst_width_1 = 1e9 * (s1_srstl - s1_srsth)
meas tran s1_srstpk max v(srst) from=16.8n to=18n
let srst_peak_1 = s1_srstpk / vsup
let s1_rf = s1_openh + 0.1e-9
meas tran s1_re max v(slen) from=$&s1_rf to=21.9n
meas tran s1_rp min v(pre) from=$&s1_rf to=21.9n
let retrigger_1 = max(s1_re, vsup - s1_rp)
meas tran e2 when v(clk)=$&vh rise=1 td=21.5n
meas tran s2_openl when v(open)=$&vh fall=1 td=21.5n
meas tran s2_prel when v(pre)=$&vh fall=1 td=21.5n
meas tran s2_srsth when v(srst)=$&vh rise=1 td=21.5n
meas tran s2_srstl when v(srst)=$&vh fall=1 td=21.5n
meas tran s2_slenh when v(slen)=$&vh rise=1 td=21.5n
meas tran s2_starth when v(start)=$&vh rise=1 td=21.5n
meas tran s2_lath when v(lat)=$&vh rise=1 td=21.5n
meas tran s2_done when v(xtimer.done)=$&vh rise=1 td=21.5n
meas tran s2_slenl when v(slen)=$&vh fall=1 td=21.5n
meas tran s2_startl when v(start)=$&vh fall=1 td=21.5n
meas tran s2_latl when v(lat)=$&vh fall=1 td=21.5n
meas tran s2_sll when v(sl)=$&vl fall=1 td=21.5n
meas tran s2_preh when v(pre)=$&vh rise=1 td=21.5n
let v9 = 0.9 * vsup
meas tran s2_slh when v(sl)=$&v9 rise=1 td=21.5n
meas tran s2_openh when v(open)=$&vh rise=1 td=21.5n
let edge_to_open_low_ns_2 = 1e9 * (s2_openl - e2)
let edge_to_pre_low_ns_2 = 1e9 * (s2_prel - e2)
let edge_to_srst_high_ns_2 = 1e9 * (s2_srsth - e2)
let edge_to_srst_low_ns_2 = 1e9 * (s2_srstl - e2)
let edge_to_slen_high_ns_2 = 1e9 * (s2_slenh - e2)
let edge_to_start_high_ns_2 = 1e9 * (s2_starth - e2)
let edge_to_lat_high_ns_2 = 1e9 * (s2_lath - e2)
let edge_to_done_ns_2 = 1e9 * (s2_done - e2)
let edge_to_slen_low_ns_2 = 1e9 * (s2_slenl - e2)
let edge_to_lat_low_ns_2 = 1e9 * (s2_latl - e2)
let edge_to_pre_high_ns_2 = 1e9 * (s2_preh - e2)
let edge_to_open_high_ns_2 = 1e9 * (s2_openh - e2)
let edge_to_sl_high_ns_2 = 1e9 * (s2_slh - e2)
let sp_pre_slen_2 = 1e9 * (s2_slenh - s2_prel)
let sp_pre_start_2 = 1e9 * (s2_starth - s2_prel)
let sp_srst_slen_2 = 1e9 * (s2_slenh - s2_srstl)
let sp_srst_start_2 = 1e9 * (s2_starth - s2_srstl)
let sp_lat_done_2 = 1e9 * (s2_done - s2_lath)
let sp_latlow_prehigh_2 = 1e9 * (s2_preh - s2_latl)
let sp_sllow_prehigh_2 = 1e9 * (s2_preh - s2_sll)
let sp_prehigh_openhigh_2 = 1e9 * (s2_openh - s2_preh)
let srst_width_2 = 1e9 * (s2_srstl - s2_srsth)
meas tran s2_srstpk max v(srst) from=21.8n to=23n
let srst_peak_2 = s2_srstpk / vsup
let s2_rf = s2_openh + 0.1e-9
meas tran s2_re max v(slen) from=$&s2_rf to=26.9n
meas tran s2_rp min v(pre) from=$&s2_rf to=26.9n
let retrigger_2 = max(s2_re, vsup - s2_rp)
meas tran e3 when v(clk)=$&vh rise=1 td=26.5n
meas tran s3_openl when v(open)=$&vh fall=1 td=26.5n
meas tran s3_prel when v(pre)=$&vh fall=1 td=26.5n
meas tran s3_srsth when v(srst)=$&vh rise=1 td=26.5n
meas tran s3_srstl when v(srst)=$&vh fall=1 td=26.5n
meas tran s3_slenh when v(slen)=$&vh rise=1 td=26.5n
meas tran s3_starth when v(start)=$&vh rise=1 td=26.5n
meas tran s3_lath when v(lat)=$&vh rise=1 td=26.5n
meas tran s3_done when v(xtimer.done)=$&vh rise=1 td=26.5n
meas tran s3_slenl when v(slen)=$&vh fall=1 td=26.5n
meas tran s3_startl when v(start)=$&vh fall=1 td=26.5n
meas tran s3_latl when v(lat)=$&vh fall=1 td=26.5n
meas tran s3_sll when v(sl)=$&vl fall=1 td=26.5n
meas tran s3_preh when v(pre)=$&vh rise=1 td=26.5n
let v9 = 0.9 * vsup
meas tran s3_slh when v(sl)=$&v9 rise=1 td=26.5n
meas tran s3_openh when v(open)=$&vh rise=1 td=26.5n
let edge_to_open_low_ns_3 = 1e9 * (s3_openl - e3)
let edge_to_pre_low_ns_3 = 1e9 * (s3_prel - e3)
let edge_to_srst_high_ns_3 = 1e9 * (s3_srsth - e3)
let edge_to_srst_low_ns_3 = 1e9 * (s3_srstl - e3)
let edge_to_slen_high_ns_3 = 1e9 * (s3_slenh - e3)
let edge_to_start_high_ns_3 = 1e9 * (s3_starth - e3)
let edge_to_lat_high_ns_3 = 1e9 * (s3_lath - e3)
let edge_to_done_ns_3 = 1e9 * (s3_done - e3)
let edge_to_slen_low_ns_3 = 1e9 * (s3_slenl - e3)
let edge_to_lat_low_ns_3 = 1e9 * (s3_latl - e3)
let edge_to_pre_high_ns_3 = 1e9 * (s3_preh - e3)
let edge_to_open_high_ns_3 = 1e9 * (s3_openh - e3)
let edge_to_sl_high_ns_3 = 1e9 * (s3_slh - e3)
let sp_pre_slen_3 = 1e9 * (s3_slenh - s3_prel)
let sp_pre_start_3 = 1e9 * (s3_starth - s3_prel)
let sp_srst_slen_3 = 1e9 * (s3_slenh - s3_srstl)
let sp_srst_start_3 = 1e9 * (s3_starth - s3_srstl)
let sp_lat_done_3 = 1e9 * (s3_done - s3_lath)
let sp_latlow_prehigh_3 = 1e9 * (s3_preh - s3_latl)
let sp_sllow_prehigh_3 = 1e9 * (s3_preh - s3_sll)
let sp_prehigh_openhigh_3 = 1e9 * (s3_openh - s3_preh)
let srst_width_3 = 1e9 * (s3_srstl - s3_srsth)
meas tran s3_srstpk max v(srst) from=26.8n to=28n
let srst_peak_3 = s3_srstpk / vsup
let s3_rf = s3_openh + 0.1e-9
meas tran s3_re max v(slen) from=$&s3_rf to=31.9n
meas tran s3_rp min v(pre) from=$&s3_rf to=31.9n
let retrigger_3 = max(s3_re, vsup - s3_rp)
* EMPTYING PULSE
* EMP rises after LAT has fallen through half the supply and stays high until OPEN clears DONE; the line's
* emptying path is cut by PRE's own inverter, so the line is emptied from EMP's rise until PRE rises. The line
* must be low where PRE's inverter cuts the path (PRE at half the supply) and precharged again by the next
* search's PRE fall.
let vt = 0.3
meas tran emax_reset max v(emp) from=1n to=10.4n
meas tran emax_write max v(emp) from=11.5n to=16.5n
meas tran emax_idle max v(emp) from=31.5n to=36n
let emp_reset_mv = 1000 * emax_reset
let emp_write_mv = 1000 * emax_write
let emp_idle_mv = 1000 * emax_idle
meas tran s1_empon when v(emp)=$&vt rise=1 td=16.5n
meas tran s1_empoff when v(emp)=$&vt fall=1 td=16.5n
meas tran s1_mlpk find v(mline) at=$&s1_latl
meas tran s1_mlstart find v(mline) at=$&s1_preh
meas tran s1_mlend find v(mline) at=$&s2_prel
meas tran s2_empon when v(emp)=$&vt rise=1 td=21.5n
meas tran s2_empoff when v(emp)=$&vt fall=1 td=21.5n
meas tran s2_mlpk find v(mline) at=$&s2_latl
meas tran s2_mlstart find v(mline) at=$&s2_preh
meas tran s2_mlend find v(mline) at=$&s3_prel
meas tran s3_empon when v(emp)=$&vt rise=1 td=26.5n
meas tran s3_empoff when v(emp)=$&vt fall=1 td=26.5n
meas tran s3_mlpk find v(mline) at=$&s3_latl
meas tran s3_mlstart find v(mline) at=$&s3_preh
meas tran e4 when v(clk)=$&vh rise=1 td=31.5n
let s3_next = e4 + s3_prel - e3
meas tran s3_mlend find v(mline) at=$&s3_next
let emp_rise_after_lat_low_ns_1 = 1e9 * (s1_empon - s1_latl)
let emp_rise_after_lat_low_ns_2 = 1e9 * (s2_empon - s2_latl)
let emp_rise_after_lat_low_ns_3 = 1e9 * (s3_empon - s3_latl)
let emp_fall_after_open_ns_1 = 1e9 * (s1_empoff - s1_openh)
let emp_fall_after_open_ns_2 = 1e9 * (s2_empoff - s2_openh)
let emp_fall_after_open_ns_3 = 1e9 * (s3_empoff - s3_openh)
let line_at_lat_low_v_1 = s1_mlpk
let line_at_lat_low_v_2 = s2_mlpk
let line_at_lat_low_v_3 = s3_mlpk
let line_at_pre_rise_v_1 = s1_mlstart
let line_at_pre_rise_v_2 = s2_mlstart
let line_at_pre_rise_v_3 = s3_mlstart
let line_at_next_pre_fall_v_1 = s1_mlend
let line_at_next_pre_fall_v_2 = s2_mlend
let line_at_next_pre_fall_v_3 = s3_mlend
let emp_rise_after_lat_low_ns = min(min(emp_rise_after_lat_low_ns_1, emp_rise_after_lat_low_ns_2), emp_rise_after_lat_low_ns_3)
let line_at_pre_rise_v = max(max(line_at_pre_rise_v_1, line_at_pre_rise_v_2), line_at_pre_rise_v_3)
let precharge_ns_12 = 1e9 * (s2_prel - s1_preh)
let precharge_ns_23 = 1e9 * (s3_prel - s2_preh)
let edge_to_open_low_ns = edge_to_open_low_ns_1
let edge_to_pre_low_ns = edge_to_pre_low_ns_1
let edge_to_srst_high_ns = edge_to_srst_high_ns_1
let edge_to_srst_low_ns = edge_to_srst_low_ns_1
let edge_to_slen_high_ns = edge_to_slen_high_ns_1
let edge_to_start_high_ns = edge_to_start_high_ns_1
let edge_to_sl_high_ns = edge_to_sl_high_ns_1
let edge_to_lat_high_ns = edge_to_lat_high_ns_1
let edge_to_done_code4_ns = edge_to_done_ns_1
let edge_to_slen_low_ns = edge_to_slen_low_ns_1
let edge_to_lat_low_ns = edge_to_lat_low_ns_1
let edge_to_pre_high_ns = edge_to_pre_high_ns_1
let edge_to_open_high_ns = edge_to_open_high_ns_1
let edge_to_lat_high_code7_ns = edge_to_lat_high_ns_3
let edge_to_done_code7_ns = edge_to_done_ns_3
let edge_to_pre_high_code7_ns = edge_to_pre_high_ns_3
let edge_to_open_high_code7_ns = edge_to_open_high_ns_3
let edge_to_open_low_max_ns = max(max(edge_to_open_low_ns_1, edge_to_open_low_ns_2), edge_to_open_low_ns_3)
let edge_to_slen_high_max_ns = max(max(edge_to_slen_high_ns_1, edge_to_slen_high_ns_2), edge_to_slen_high_ns_3)
let edge_to_start_high_max_ns = max(max(edge_to_start_high_ns_1, edge_to_start_high_ns_2), edge_to_start_high_ns_3)
let edge_to_done_ns = max(max(edge_to_done_ns_1, edge_to_done_ns_2), edge_to_done_ns_3)
let spacing_pre_slen_ns = min(min(sp_pre_slen_1, sp_pre_slen_2), sp_pre_slen_3)
let spacing_pre_start_ns = min(min(sp_pre_start_1, sp_pre_start_2), sp_pre_start_3)
let spacing_srst_slen_ns = min(min(sp_srst_slen_1, sp_srst_slen_2), sp_srst_slen_3)
let spacing_srst_start_ns = min(min(sp_srst_start_1, sp_srst_start_2), sp_srst_start_3)
let spacing_lat_done_ns = min(min(sp_lat_done_1, sp_lat_done_2), sp_lat_done_3)
let spacing_latlow_prehigh_ns = min(min(sp_latlow_prehigh_1, sp_latlow_prehigh_2), sp_latlow_prehigh_3)
let spacing_sllow_prehigh_ns = min(min(sp_sllow_prehigh_1, sp_sllow_prehigh_2), sp_sllow_prehigh_3)
let spacing_prehigh_openhigh_ns = min(min(sp_prehigh_openhigh_1, sp_prehigh_openhigh_2), sp_prehigh_openhigh_3)
let srst_width_ns = min(min(srst_width_1, srst_width_2), srst_width_3)
let srst_peak_ratio = min(min(srst_peak_1, srst_peak_2), srst_peak_3)
let precharge_ns = min(precharge_ns_12, precharge_ns_23)
meas tran qclk integ i(VCLKI) from=16.9n to=17.6n
let clk_cin_ff = 1e15 * qclk / vsup
let retrigger_mv = 1000 * max(max(retrigger_1, retrigger_2), retrigger_3)
let min_period_ns = max(edge_to_pre_high_ns_1, edge_to_pre_high_ns_3) + 1.5
let e1_end = e1 + 5e-9
meas tran qtimer integ i(VDDT) from=$&e1 to=$&e1_end
let energy_fj = -1e15 * qtimer * vsup
echo "edge_to_open_low_ns = $&edge_to_open_low_ns"
echo "edge_to_pre_low_ns = $&edge_to_pre_low_ns"
echo "edge_to_srst_high_ns = $&edge_to_srst_high_ns"
echo "edge_to_srst_low_ns = $&edge_to_srst_low_ns"
echo "edge_to_slen_high_ns = $&edge_to_slen_high_ns"
echo "edge_to_start_high_ns = $&edge_to_start_high_ns"
echo "edge_to_sl_high_ns = $&edge_to_sl_high_ns"
echo "edge_to_lat_high_ns = $&edge_to_lat_high_ns"
echo "edge_to_done_code4_ns = $&edge_to_done_code4_ns"
echo "edge_to_slen_low_ns = $&edge_to_slen_low_ns"
echo "edge_to_lat_low_ns = $&edge_to_lat_low_ns"
echo "edge_to_pre_high_ns = $&edge_to_pre_high_ns"
echo "edge_to_open_high_ns = $&edge_to_open_high_ns"
echo "edge_to_lat_high_code7_ns = $&edge_to_lat_high_code7_ns"
echo "edge_to_done_code7_ns = $&edge_to_done_code7_ns"
echo "edge_to_pre_high_code7_ns = $&edge_to_pre_high_code7_ns"
echo "edge_to_open_high_code7_ns = $&edge_to_open_high_code7_ns"
echo "edge_to_open_low_max_ns = $&edge_to_open_low_max_ns"
echo "edge_to_slen_high_max_ns = $&edge_to_slen_high_max_ns"
echo "edge_to_start_high_max_ns = $&edge_to_start_high_max_ns"
echo "spacing_pre_slen_ns = $&spacing_pre_slen_ns"
echo "spacing_pre_start_ns = $&spacing_pre_start_ns"
echo "spacing_srst_slen_ns = $&spacing_srst_slen_ns"
echo "spacing_srst_start_ns = $&spacing_srst_start_ns"
echo "spacing_lat_done_ns = $&spacing_lat_done_ns"
echo "spacing_latlow_prehigh_ns = $&spacing_latlow_prehigh_ns"
echo "spacing_sllow_prehigh_ns = $&spacing_sllow_prehigh_ns"
echo "spacing_prehigh_openhigh_ns = $&spacing_prehigh_openhigh_ns"
echo "srst_width_ns = $&srst_width_ns"
echo "srst_peak_ratio = $&srst_peak_ratio"
echo "edge_to_done_ns = $&edge_to_done_ns"
echo "precharge_ns = $&precharge_ns"
echo "min_period_ns = $&min_period_ns"
echo "write_edge_to_open_low_ns = $&write_edge_to_open_low_ns"
echo "write_edge_to_wlen_high_ns = $&write_edge_to_wlen_high_ns"
echo "wlen_width_ns = $&wlen_width_ns"
echo "write_edge_to_open_high_ns = $&write_edge_to_open_high_ns"
echo "spacing_openlow_wlen_ns = $&spacing_openlow_wlen_ns"
echo "spacing_wlenlow_openhigh_ns = $&spacing_wlenlow_openhigh_ns"
echo "write_disturb_mv = $&write_disturb_mv"
echo "reset_moves_mv = $&reset_moves_mv"
echo "idle_moves_mv = $&idle_moves_mv"
echo "retrigger_mv = $&retrigger_mv"
echo "clk_cin_ff = $&clk_cin_ff"
echo "energy_fj = $&energy_fj"
echo "emp_reset_mv = $&emp_reset_mv"
echo "emp_write_mv = $&emp_write_mv"
echo "emp_idle_mv = $&emp_idle_mv"
echo "emp_rise_after_lat_low_ns_1 = $&emp_rise_after_lat_low_ns_1"
echo "emp_rise_after_lat_low_ns_2 = $&emp_rise_after_lat_low_ns_2"
echo "emp_rise_after_lat_low_ns_3 = $&emp_rise_after_lat_low_ns_3"
echo "emp_fall_after_open_ns_1 = $&emp_fall_after_open_ns_1"
echo "emp_fall_after_open_ns_2 = $&emp_fall_after_open_ns_2"
echo "emp_fall_after_open_ns_3 = $&emp_fall_after_open_ns_3"
echo "line_at_lat_low_v_1 = $&line_at_lat_low_v_1"
echo "line_at_lat_low_v_2 = $&line_at_lat_low_v_2"
echo "line_at_lat_low_v_3 = $&line_at_lat_low_v_3"
echo "line_at_pre_rise_v_1 = $&line_at_pre_rise_v_1"
echo "line_at_pre_rise_v_2 = $&line_at_pre_rise_v_2"
echo "line_at_pre_rise_v_3 = $&line_at_pre_rise_v_3"
echo "line_at_next_pre_fall_v_1 = $&line_at_next_pre_fall_v_1"
echo "line_at_next_pre_fall_v_2 = $&line_at_next_pre_fall_v_2"
echo "line_at_next_pre_fall_v_3 = $&line_at_next_pre_fall_v_3"
echo "emp_rise_after_lat_low_ns = $&emp_rise_after_lat_low_ns"
echo "line_at_pre_rise_v = $&line_at_pre_rise_v"
.endc
.end
