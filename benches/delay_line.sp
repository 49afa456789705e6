delay_line: START to LAT at every trim code, LAT reset, LAT edge and energy into the real load

VDD VDD 0 {vdd}
VSS VSS 0 0
VDL vdl 0 {vdd}

* STIMULUS
* Two launches; the figures come from the second, after a full reset. The search edge is taken 0.35 ns
* before START rises, as in the timer at tt, and the energy is integrated over one 5 ns period from it.
VST start_src 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0)

* ONE LINE A CODE
* TRIM pins are static and tied; each line has its own START buffer.
xbuf0 start0 start_src VDD VSS sg13g2_buf_2
xdl0 start0 VSS VSS VSS lat0 VDD VSS delay_line
xbuf1 start1 start_src VDD VSS sg13g2_buf_2
xdl1 start1 VDD VSS VSS lat1 VDD VSS delay_line
xbuf2 start2 start_src VDD VSS sg13g2_buf_2
xdl2 start2 VSS VDD VSS lat2 VDD VSS delay_line
xbuf3 start3 start_src VDD VSS sg13g2_buf_2
xdl3 start3 VDD VDD VSS lat3 VDD VSS delay_line
xbuf4 start4 start_src VDD VSS sg13g2_buf_2
xdl4 start4 VSS VSS VDD lat4 VDD VSS delay_line
xbuf5 start5 start_src VDD VSS sg13g2_buf_2
xdl5 start5 VDD VSS VDD lat5 VDD VSS delay_line
xbuf6 start6 start_src VDD VSS sg13g2_buf_2
xdl6 start6 VSS VDD VDD lat6 VDD VSS delay_line
xbuf7 start7 start_src VDD VSS sg13g2_buf_2
xdl7 start7 VDD VDD VDD lat7 VDD VSS delay_line

* LUMPED LAT LOADS
* 16 sense amplifiers and the LAT wire take 172 fC a rise at tt in the real load below: 141 fF here,
* and the timer's input as an inverter.
clat0 lat0 VSS 141f
xinv0 latb0 lat0 VDD VSS sg13g2_inv_1
clat1 lat1 VSS 141f
xinv1 latb1 lat1 VDD VSS sg13g2_inv_1
clat2 lat2 VSS 141f
xinv2 latb2 lat2 VDD VSS sg13g2_inv_1
clat3 lat3 VSS 141f
xinv3 latb3 lat3 VDD VSS sg13g2_inv_1
clat4 lat4 VSS 141f
xinv4 latb4 lat4 VDD VSS sg13g2_inv_1
clat5 lat5 VSS 141f
xinv5 latb5 lat5 VDD VSS sg13g2_inv_1
clat6 lat6 VSS 141f
xinv6 latb6 lat6 VDD VSS sg13g2_inv_1
clat7 lat7 VSS 141f
xinv7 latb7 lat7 VDD VSS sg13g2_inv_1

* CODE 4 INTO THE REAL LOAD
* The line on its own supply VDL drives, through VLAT, 16 sense amplifiers, 16 fF of LAT wire and the
* timer's input. The sense amplifiers run a search around each launch: PRE low, an SRST pulse, SLEN
* with START; one matchline floats on 28 fF from its precharge and 15 are held discharged.
VPRE pre 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0 3.8n 0 3.85n {vdd} 4.7n {vdd} 4.75n 0 7.8n 0 7.85n {vdd})
VSRST srst 0 pwl(0 0 0.8n 0 0.85n {vdd} 0.95n {vdd} 1n 0 4.8n 0 4.85n {vdd} 4.95n {vdd} 5n 0)
xbufr startr start_src VDD VSS sg13g2_buf_2
xdlr startr VSS VSS VDD latd vdl VSS delay_line
VLAT latd latr 0
cw_lat latr VSS 16f
xinvr latbr latr VDD VSS sg13g2_inv_1
cml0 ml0 VSS 28f
xsa0 ml0 pre srst latr start_src VSS match0 VDD VSS mlsa
xsa1 VSS pre srst latr start_src VSS match1 VDD VSS mlsa
xsa2 VSS pre srst latr start_src VSS match2 VDD VSS mlsa
xsa3 VSS pre srst latr start_src VSS match3 VDD VSS mlsa
xsa4 VSS pre srst latr start_src VSS match4 VDD VSS mlsa
xsa5 VSS pre srst latr start_src VSS match5 VDD VSS mlsa
xsa6 VSS pre srst latr start_src VSS match6 VDD VSS mlsa
xsa7 VSS pre srst latr start_src VSS match7 VDD VSS mlsa
xsa8 VSS pre srst latr start_src VSS match8 VDD VSS mlsa
xsa9 VSS pre srst latr start_src VSS match9 VDD VSS mlsa
xsa10 VSS pre srst latr start_src VSS match10 VDD VSS mlsa
xsa11 VSS pre srst latr start_src VSS match11 VDD VSS mlsa
xsa12 VSS pre srst latr start_src VSS match12 VDD VSS mlsa
xsa13 VSS pre srst latr start_src VSS match13 VDD VSS mlsa
xsa14 VSS pre srst latr start_src VSS match14 VDD VSS mlsa
xsa15 VSS pre srst latr start_src VSS match15 VDD VSS mlsa

.save v(start0) v(lat0) v(start1) v(lat1) v(start2) v(lat2) v(start3) v(lat3) v(start4) v(lat4) v(start5) v(lat5) v(start6) v(lat6) v(start7) v(lat7) v(startr) v(latr) i(VDL) i(VLAT) v(VDD)
.tran 2p 9.8n

.control
run
meas tran vsup find v(VDD) at=0.5n
let vh = 0.5 * vsup
let vl = 0.1 * vsup
let v9 = 0.9 * vsup
meas tran d0 trig v(start0) val=$&vh rise=2 targ v(lat0) val=$&vh rise=2
meas tran r0 trig v(start0) val=$&vh fall=2 targ v(lat0) val=$&vh fall=2
meas tran d1 trig v(start1) val=$&vh rise=2 targ v(lat1) val=$&vh rise=2
meas tran r1 trig v(start1) val=$&vh fall=2 targ v(lat1) val=$&vh fall=2
meas tran d2 trig v(start2) val=$&vh rise=2 targ v(lat2) val=$&vh rise=2
meas tran r2 trig v(start2) val=$&vh fall=2 targ v(lat2) val=$&vh fall=2
meas tran d3 trig v(start3) val=$&vh rise=2 targ v(lat3) val=$&vh rise=2
meas tran r3 trig v(start3) val=$&vh fall=2 targ v(lat3) val=$&vh fall=2
meas tran d4 trig v(start4) val=$&vh rise=2 targ v(lat4) val=$&vh rise=2
meas tran r4 trig v(start4) val=$&vh fall=2 targ v(lat4) val=$&vh fall=2
meas tran d5 trig v(start5) val=$&vh rise=2 targ v(lat5) val=$&vh rise=2
meas tran r5 trig v(start5) val=$&vh fall=2 targ v(lat5) val=$&vh fall=2
meas tran d6 trig v(start6) val=$&vh rise=2 targ v(lat6) val=$&vh rise=2
meas tran r6 trig v(start6) val=$&vh fall=2 targ v(lat6) val=$&vh fall=2
meas tran d7 trig v(start7) val=$&vh rise=2 targ v(lat7) val=$&vh rise=2
meas tran r7 trig v(start7) val=$&vh fall=2 targ v(lat7) val=$&vh fall=2
meas tran dr trig v(startr) val=$&vh rise=2 targ v(latr) val=$&vh rise=2
meas tran rr trig v(startr) val=$&vh fall=2 targ v(latr) val=$&vh fall=2
meas tran rise trig v(latr) val=$&vl rise=1 td=5n targ v(latr) val=$&v9 rise=1 td=5n
meas tran fall trig v(latr) val=$&v9 fall=1 td=7n targ v(latr) val=$&vl fall=1 td=7n
meas tran qdl integ i(VDL) from=4.7n to=9.7n
meas tran qlat integ i(VLAT) from=4.7n to=7.5n
let t_reset_ns = 1e9 * r4
let t_reset_max_ns = 1e9 * max(max(max(r0, r1), max(r2, r3)), max(max(r4, r5), max(r6, r7)))
let step_ps = 1e12 * min(min(min(d1 - d0, d2 - d1), min(d3 - d2, d4 - d3)), min(min(d5 - d4, d6 - d5), d7 - d6))
let t_lat0_ns = 1e9 * d0
let t_lat1_ns = 1e9 * d1
let t_lat2_ns = 1e9 * d2
let t_lat3_ns = 1e9 * d3
let t_lat4_ns = 1e9 * d4
let t_lat5_ns = 1e9 * d5
let t_lat6_ns = 1e9 * d6
let t_lat7_ns = 1e9 * d7
let t_lat4_real_ns = 1e9 * dr
let t_reset_real_ns = 1e9 * rr
let lat_rise_ns = 1e9 * rise
let lat_fall_ns = 1e9 * fall
let energy_fj = -1e15 * qdl * vsup
let lat_charge_fc = 1e15 * qlat
let lat_energy_fj = 1e15 * qlat * vsup
echo "t_lat0_ns = $&t_lat0_ns"
echo "t_lat1_ns = $&t_lat1_ns"
echo "t_lat2_ns = $&t_lat2_ns"
echo "t_lat3_ns = $&t_lat3_ns"
echo "t_lat4_ns = $&t_lat4_ns"
echo "t_lat5_ns = $&t_lat5_ns"
echo "t_lat6_ns = $&t_lat6_ns"
echo "t_lat7_ns = $&t_lat7_ns"
echo "t_reset_ns = $&t_reset_ns"
echo "t_reset_max_ns = $&t_reset_max_ns"
echo "min_step_ps = $&step_ps"
echo "t_lat4_real_ns = $&t_lat4_real_ns"
echo "t_reset_real_ns = $&t_reset_real_ns"
echo "lat_rise_ns = $&lat_rise_ns"
echo "lat_fall_ns = $&lat_fall_ns"
echo "energy_fj = $&energy_fj"
echo "lat_charge_fc = $&lat_charge_fc"
echo "lat_energy_fj = $&lat_energy_fj"
.endc
.end
