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

* CAPTURE LATCHES
* As in the logic: transparent while OPEN is high.
xlsearch searchq search open VDD VSS sg13g2_dlhq_1
xlwe weq we open VDD VSS sg13g2_dlhq_1

* DEVICES UNDER TEST
* The timer has its own supply VDDT, so its energy is read alone.
xtimer clk rst_n searchq weq lat pre srst slen start wlen open vddt VSS search_timer
xdelay start trim0 trim1 trim2 lat VDD VSS delay_line
xsl VDD slen sl slb VDD VSS sl_driver

* LOADS
* PRE: 16 precharge and bleed gates and wire. SRST: 16 reset gates and wire. SLEN: the other 15
* searchline drivers and 16 sense amplifiers. LAT: 16 sense amplifiers and wire, and an inverter.
* OPEN: about 40 latch gates and wire. WLEN: one cell input and wire.
cpre pre VSS 80f
csrst srst VSS 50f
cslen slen VSS 57f
csl sl VSS 25f
cslb slb VSS 25f
clat lat VSS 60f
xilat latb lat VDD VSS sg13g2_inv_1
copen open VSS 60f
cwlen wlen VSS 10f
xiwlen wlenb wlen VDD VSS sg13g2_inv_1

.save i(VCLKI) v(clk) v(rst_n) v(searchq) v(weq) v(pre) v(srst) v(slen) v(start) v(lat) v(wlen) v(open) v(sl) v(xtimer.done) v(VDD) i(VDDT)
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
.endc
.end
