delay_line: START to LAT at every trim code, and LAT reset

VDD VDD 0 {vdd}
VSS VSS 0 0

* STIMULUS
* Two launches; the figures come from the second, after a full reset.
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

* LAT LOADS
* 16 sense amplifiers and the LAT wire as 60 fF, and the timer's input as an inverter.
clat0 lat0 VSS 60f
xinv0 latb0 lat0 VDD VSS sg13g2_inv_1
clat1 lat1 VSS 60f
xinv1 latb1 lat1 VDD VSS sg13g2_inv_1
clat2 lat2 VSS 60f
xinv2 latb2 lat2 VDD VSS sg13g2_inv_1
clat3 lat3 VSS 60f
xinv3 latb3 lat3 VDD VSS sg13g2_inv_1
clat4 lat4 VSS 60f
xinv4 latb4 lat4 VDD VSS sg13g2_inv_1
clat5 lat5 VSS 60f
xinv5 latb5 lat5 VDD VSS sg13g2_inv_1
clat6 lat6 VSS 60f
xinv6 latb6 lat6 VDD VSS sg13g2_inv_1
clat7 lat7 VSS 60f
xinv7 latb7 lat7 VDD VSS sg13g2_inv_1

.save v(start0) v(lat0) v(start1) v(lat1) v(start2) v(lat2) v(start3) v(lat3) v(start4) v(lat4) v(start5) v(lat5) v(start6) v(lat6) v(start7) v(lat7) v(VDD)
.tran 2p 8.5n

.control
run
meas tran vsup find v(VDD) at=0.5n
let vh = 0.5 * vsup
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
.endc
.end
