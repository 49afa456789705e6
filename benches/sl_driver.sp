sl_driver: SLEN to searchline timing and glitch check

VDD VDD 0 {vdd}
VSS VSS 0 0

* STIMULUS
* SLEN rises with D = 1 (SL), falls, D toggles three times while SLEN is low, then SLEN rises with D = 0 (SLB).
VSLEN slen_src 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 4.5n 0 4.55n {vdd} 5.5n {vdd} 5.55n 0)
VD d_src 0 pwl(0 {vdd} 2.8n {vdd} 2.85n 0 3.3n 0 3.35n {vdd} 3.8n {vdd} 3.85n 0)
xbslen slen_buf slen_src VDD VSS sg13g2_buf_2
xbd d d_src VDD VSS sg13g2_buf_2

* SLEN NET
* The rest of the SLEN net (15 more drivers, 16 sense amplifiers and wire) as one capacitor; VSENSE
* measures this driver's own SLEN charge.
cslen slen_buf VSS 55f
VSENSE slen_buf slen 0

* DEVICE UNDER TEST
xdut d slen sl slb VDD VSS sl_driver

* COLUMN LOADS
* 16 compare-device gates on each line and the column wire (about 85 um x 0.2 fF/um).
xgsl0 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl1 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl2 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl3 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl4 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl5 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl6 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl7 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl8 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl9 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl10 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl11 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl12 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl13 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl14 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgsl15 VSS sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
cwsl sl VSS 17f
xgslb0 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb1 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb2 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb3 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb4 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb5 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb6 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb7 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb8 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb9 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb10 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb11 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb12 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb13 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb14 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgslb15 VSS slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
cwslb slb VSS 17f

.save v(slen) v(d) v(sl) v(slb) v(VDD) i(VSENSE)
.tran 2p 6.5n

.control
run
meas tran vsup find v(VDD) at=0.5n
let vh = 0.5 * vsup
let v9 = 0.9 * vsup
let v1 = 0.1 * vsup
meas tran tsl trig v(slen) val=$&vh rise=1 targ v(sl) val=$&v9 rise=1
meas tran tslb trig v(slen) val=$&vh rise=2 targ v(slb) val=$&v9 rise=1
meas tran tslf trig v(slen) val=$&vh fall=1 targ v(sl) val=$&v1 fall=1
meas tran tslbf trig v(slen) val=$&vh fall=2 targ v(slb) val=$&v1 fall=1
meas tran trsl trig v(sl) val=$&v1 rise=1 targ v(sl) val=$&v9 rise=1
meas tran tfsl trig v(sl) val=$&v9 fall=1 targ v(sl) val=$&v1 fall=1
meas tran tfslb trig v(slb) val=$&v9 fall=1 targ v(slb) val=$&v1 fall=1
meas tran glsl max v(sl) from=2.75n to=4.45n
meas tran glslb max v(slb) from=2.75n to=4.45n
meas tran qslen integ i(VSENSE) from=0.9n to=1.9n
let t_sl_ns = tsl * 1e9
let t_slb_ns = tslb * 1e9
let t_sl_off_ns = tslf * 1e9
let t_slb_off_ns = tslbf * 1e9
let rise_sl_ns = trsl * 1e9
let fall_sl_ns = tfsl * 1e9
let fall_slb_ns = tfslb * 1e9
let glitch_mv = 1000 * max(glsl, glslb)
let slen_cin_ff = 1e15 * qslen / vsup
echo "t_sl_ns = $&t_sl_ns"
echo "t_slb_ns = $&t_slb_ns"
echo "t_sl_off_ns = $&t_sl_off_ns"
echo "t_slb_off_ns = $&t_slb_off_ns"
echo "rise_sl_ns = $&rise_sl_ns"
echo "fall_sl_ns = $&fall_sl_ns"
echo "fall_slb_ns = $&fall_slb_ns"
echo "glitch_mv = $&glitch_mv"
echo "slen_cin_ff = $&slen_cin_ff"
.endc
.end
