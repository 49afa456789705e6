nascam word bench: write both ways, then four clocked searches: miss, single miss, full match, single miss

.include $ROOT/cells/cam_word.spice
.param tlat={vdd < 1.1 ? 1.6n : 1.0n}
.param tsl=0.15n
* LAT stays high as long as the timer holds it: its decision replica, 1.07 ns at ss
.param tlath={vdd < 1.1 ? 1.1n : 0.6n}

* SUPPLIES
* The word's own supply is measured apart from the bench drivers.
v_vdd vdd 0 {vdd}
v_drv vdrv 0 {vdd}

* STIMULUS
* Edges: PRE falls at E+0.1 ns, SRST pulses E+0.1 to E+0.3 ns, SLEN rises at E+0.3 ns, SL follows SLEN by tsl
* plus a buffer; LAT rises at E+tlat and stays high tlath; SLEN falls 0.05 ns before LAT, EMP is high from
* 0.05 to 0.6 ns after LAT falls, and PRE rises 0.3 ns after LAT falls, as the timer orders them.
v_pre in_pre 0 pwl(0 {vdd} {2.5n+0.1n} {vdd} {2.5n+0.1n+50p} {0} {2.5n+tlat+tlath+0.3n} {0} {2.5n+tlat+tlath+0.3n+50p} {vdd} {7.5n+0.1n} {vdd} {7.5n+0.1n+50p} {0} {7.5n+tlat+tlath+0.3n} {0} {7.5n+tlat+tlath+0.3n+50p} {vdd} {12.5n+0.1n} {vdd} {12.5n+0.1n+50p} {0} {12.5n+tlat+tlath+0.3n} {0} {12.5n+tlat+tlath+0.3n+50p} {vdd} {17.5n+0.1n} {vdd} {17.5n+0.1n+50p} {0} {17.5n+tlat+tlath+0.3n} {0} {17.5n+tlat+tlath+0.3n+50p} {vdd})
v_srst in_srst 0 pwl(0 {vdd} {0.3n} {vdd} {0.3n+50p} {0} {2.5n+0.1n} {0} {2.5n+0.1n+50p} {vdd} {2.5n+0.3n} {vdd} {2.5n+0.3n+50p} {0} {7.5n+0.1n} {0} {7.5n+0.1n+50p} {vdd} {7.5n+0.3n} {vdd} {7.5n+0.3n+50p} {0} {12.5n+0.1n} {0} {12.5n+0.1n+50p} {vdd} {12.5n+0.3n} {vdd} {12.5n+0.3n+50p} {0} {17.5n+0.1n} {0} {17.5n+0.1n+50p} {vdd} {17.5n+0.3n} {vdd} {17.5n+0.3n+50p} {0})
v_slen in_slen 0 pwl(0 {0} {2.5n+0.3n} {0} {2.5n+0.3n+50p} {vdd} {2.5n+tlat+tlath-0.05n} {vdd} {2.5n+tlat+tlath-0.05n+50p} {0} {7.5n+0.3n} {0} {7.5n+0.3n+50p} {vdd} {7.5n+tlat+tlath-0.05n} {vdd} {7.5n+tlat+tlath-0.05n+50p} {0} {12.5n+0.3n} {0} {12.5n+0.3n+50p} {vdd} {12.5n+tlat+tlath-0.05n} {vdd} {12.5n+tlat+tlath-0.05n+50p} {0} {17.5n+0.3n} {0} {17.5n+0.3n+50p} {vdd} {17.5n+tlat+tlath-0.05n} {vdd} {17.5n+tlat+tlath-0.05n+50p} {0})
v_lat in_lat 0 pwl(0 {0} {2.5n+tlat-0.05n} {0} {2.5n+tlat-0.05n+50p} {vdd} {2.5n+tlat+tlath} {vdd} {2.5n+tlat+tlath+50p} {0} {7.5n+tlat-0.05n} {0} {7.5n+tlat-0.05n+50p} {vdd} {7.5n+tlat+tlath} {vdd} {7.5n+tlat+tlath+50p} {0} {12.5n+tlat-0.05n} {0} {12.5n+tlat-0.05n+50p} {vdd} {12.5n+tlat+tlath} {vdd} {12.5n+tlat+tlath+50p} {0} {17.5n+tlat-0.05n} {0} {17.5n+tlat-0.05n+50p} {vdd} {17.5n+tlat+tlath} {vdd} {17.5n+tlat+tlath+50p} {0})
v_emp in_emp 0 pwl(0 {0} {2.5n+tlat+tlath+0.05n} {0} {2.5n+tlat+tlath+0.05n+50p} {vdd} {2.5n+tlat+tlath+0.6n} {vdd} {2.5n+tlat+tlath+0.6n+50p} {0} {7.5n+tlat+tlath+0.05n} {0} {7.5n+tlat+tlath+0.05n+50p} {vdd} {7.5n+tlat+tlath+0.6n} {vdd} {7.5n+tlat+tlath+0.6n+50p} {0} {12.5n+tlat+tlath+0.05n} {0} {12.5n+tlat+tlath+0.05n+50p} {vdd} {12.5n+tlat+tlath+0.6n} {vdd} {12.5n+tlat+tlath+0.6n+50p} {0} {17.5n+tlat+tlath+0.05n} {0} {17.5n+tlat+tlath+0.05n+50p} {vdd} {17.5n+tlat+tlath+0.6n} {vdd} {17.5n+tlat+tlath+0.6n+50p} {0})
* Write: WL high 0.5 to 1.3 ns. in_bl1 drives the bitlines of bits written 1, in_bl0 the others;
* at 1.6 ns every bitline toggles with WL low.
v_wl in_wl 0 pwl(0 {0} {0.5n} {0} {0.5n+50p} {vdd} {1.3n} {vdd} {1.3n+50p} {0})
v_bl1 in_bl1 0 pwl(0 {0} {0.2n} {0} {0.2n+50p} {vdd} {1.6n} {vdd} {1.6n+50p} {0})
v_bl0 in_bl0 0 pwl(0 {vdd} {0.2n} {vdd} {0.2n+50p} {0} {1.6n} {0} {1.6n+50p} {vdd})
* Searchlines: in_sl_ABCD is high during searches 0 to 3 where its digit is 1.
v_sl_0010 in_sl_0010 0 pwl(0 {0} {12.5n+0.3n+tsl} {0} {12.5n+0.3n+tsl+50p} {vdd} {12.5n+tlat+tlath-0.05n+tsl} {vdd} {12.5n+tlat+tlath-0.05n+tsl+50p} {0})
v_sl_0111 in_sl_0111 0 pwl(0 {0} {7.5n+0.3n+tsl} {0} {7.5n+0.3n+tsl+50p} {vdd} {7.5n+tlat+tlath-0.05n+tsl} {vdd} {7.5n+tlat+tlath-0.05n+tsl+50p} {0} {12.5n+0.3n+tsl} {0} {12.5n+0.3n+tsl+50p} {vdd} {12.5n+tlat+tlath-0.05n+tsl} {vdd} {12.5n+tlat+tlath-0.05n+tsl+50p} {0} {17.5n+0.3n+tsl} {0} {17.5n+0.3n+tsl+50p} {vdd} {17.5n+tlat+tlath-0.05n+tsl} {vdd} {17.5n+tlat+tlath-0.05n+tsl+50p} {0})
v_sl_1000 in_sl_1000 0 pwl(0 {0} {2.5n+0.3n+tsl} {0} {2.5n+0.3n+tsl+50p} {vdd} {2.5n+tlat+tlath-0.05n+tsl} {vdd} {2.5n+tlat+tlath-0.05n+tsl+50p} {0})
v_sl_1101 in_sl_1101 0 pwl(0 {0} {2.5n+0.3n+tsl} {0} {2.5n+0.3n+tsl+50p} {vdd} {2.5n+tlat+tlath-0.05n+tsl} {vdd} {2.5n+tlat+tlath-0.05n+tsl+50p} {0} {7.5n+0.3n+tsl} {0} {7.5n+0.3n+tsl+50p} {vdd} {7.5n+tlat+tlath-0.05n+tsl} {vdd} {7.5n+tlat+tlath-0.05n+tsl+50p} {0} {17.5n+0.3n+tsl} {0} {17.5n+0.3n+tsl+50p} {vdd} {17.5n+tlat+tlath-0.05n+tsl} {vdd} {17.5n+tlat+tlath-0.05n+tsl+50p} {0})

* INPUT BUFFERS
xb_pre pre in_pre vdrv 0 sg13g2_buf_2
xb_srst srst in_srst vdrv 0 sg13g2_buf_2
xb_slen slen in_slen vdrv 0 sg13g2_buf_2
xb_lat lat in_lat vdrv 0 sg13g2_buf_2
xb_emp emp in_emp vdrv 0 sg13g2_buf_2
xb_wl wl in_wl vdrv 0 sg13g2_buf_2
xb_bl0 bl0 in_bl0 vdrv 0 sg13g2_buf_2
xb_blb0 blb0 in_bl1 vdrv 0 sg13g2_buf_2
xb_bl1 bl1 in_bl1 vdrv 0 sg13g2_buf_2
xb_blb1 blb1 in_bl0 vdrv 0 sg13g2_buf_2
xb_bl2 bl2 in_bl0 vdrv 0 sg13g2_buf_2
xb_blb2 blb2 in_bl1 vdrv 0 sg13g2_buf_2
xb_bl3 bl3 in_bl1 vdrv 0 sg13g2_buf_2
xb_blb3 blb3 in_bl0 vdrv 0 sg13g2_buf_2
xb_bl4 bl4 in_bl0 vdrv 0 sg13g2_buf_2
xb_blb4 blb4 in_bl1 vdrv 0 sg13g2_buf_2
xb_bl5 bl5 in_bl1 vdrv 0 sg13g2_buf_2
xb_blb5 blb5 in_bl0 vdrv 0 sg13g2_buf_2
xb_bl6 bl6 in_bl0 vdrv 0 sg13g2_buf_2
xb_blb6 blb6 in_bl1 vdrv 0 sg13g2_buf_2
xb_bl7 bl7 in_bl1 vdrv 0 sg13g2_buf_2
xb_blb7 blb7 in_bl0 vdrv 0 sg13g2_buf_2
xb_bl8 bl8 in_bl0 vdrv 0 sg13g2_buf_2
xb_blb8 blb8 in_bl1 vdrv 0 sg13g2_buf_2
xb_bl9 bl9 in_bl1 vdrv 0 sg13g2_buf_2
xb_blb9 blb9 in_bl0 vdrv 0 sg13g2_buf_2
xb_bl10 bl10 in_bl0 vdrv 0 sg13g2_buf_2
xb_blb10 blb10 in_bl1 vdrv 0 sg13g2_buf_2
xb_bl11 bl11 in_bl1 vdrv 0 sg13g2_buf_2
xb_blb11 blb11 in_bl0 vdrv 0 sg13g2_buf_2
xb_bl12 bl12 in_bl0 vdrv 0 sg13g2_buf_2
xb_blb12 blb12 in_bl1 vdrv 0 sg13g2_buf_2
xb_bl13 bl13 in_bl1 vdrv 0 sg13g2_buf_2
xb_blb13 blb13 in_bl0 vdrv 0 sg13g2_buf_2
xb_bl14 bl14 in_bl0 vdrv 0 sg13g2_buf_2
xb_blb14 blb14 in_bl1 vdrv 0 sg13g2_buf_2
xb_bl15 bl15 in_bl1 vdrv 0 sg13g2_buf_2
xb_blb15 blb15 in_bl0 vdrv 0 sg13g2_buf_2
xb_sl0 sl0 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_slb0 slb0 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_sl1 sl1 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_slb1 slb1 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_sl2 sl2 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_slb2 slb2 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_sl3 sl3 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_slb3 slb3 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_sl4 sl4 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_slb4 slb4 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_sl5 sl5 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_slb5 slb5 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_sl6 sl6 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_slb6 slb6 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_sl7 sl7 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_slb7 slb7 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_sl8 sl8 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_slb8 slb8 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_sl9 sl9 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_slb9 slb9 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_sl10 sl10 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_slb10 slb10 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_sl11 sl11 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_slb11 slb11 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_sl12 sl12 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_slb12 slb12 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_sl13 sl13 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_slb13 slb13 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_sl14 sl14 in_sl_1000 vdrv 0 sg13g2_buf_2
xb_slb14 slb14 in_sl_0111 vdrv 0 sg13g2_buf_2
xb_sl15 sl15 in_sl_0010 vdrv 0 sg13g2_buf_2
xb_slb15 slb15 in_sl_1101 vdrv 0 sg13g2_buf_2

* LOADS
* Control lines: the other 15 words' inputs and 16 x 3 um plus 30 um of Metal2 at 0.2 fF/um.
c_pre pre 0 16f
c_srst srst 0 16f
c_slen slen 0 16f
c_lat lat 0 16f
* Columns: 15 more cells' gates or access drains (about 0.2 fF each) and 48 um of Metal2 at 0.2 fF/um.
c_bl0 bl0 0 13f
c_blb0 blb0 0 13f
c_sl0 sl0 0 13f
c_slb0 slb0 0 13f
c_bl1 bl1 0 13f
c_blb1 blb1 0 13f
c_sl1 sl1 0 13f
c_slb1 slb1 0 13f
c_bl2 bl2 0 13f
c_blb2 blb2 0 13f
c_sl2 sl2 0 13f
c_slb2 slb2 0 13f
c_bl3 bl3 0 13f
c_blb3 blb3 0 13f
c_sl3 sl3 0 13f
c_slb3 slb3 0 13f
c_bl4 bl4 0 13f
c_blb4 blb4 0 13f
c_sl4 sl4 0 13f
c_slb4 slb4 0 13f
c_bl5 bl5 0 13f
c_blb5 blb5 0 13f
c_sl5 sl5 0 13f
c_slb5 slb5 0 13f
c_bl6 bl6 0 13f
c_blb6 blb6 0 13f
c_sl6 sl6 0 13f
c_slb6 slb6 0 13f
c_bl7 bl7 0 13f
c_blb7 blb7 0 13f
c_sl7 sl7 0 13f
c_slb7 slb7 0 13f
c_bl8 bl8 0 13f
c_blb8 blb8 0 13f
c_sl8 sl8 0 13f
c_slb8 slb8 0 13f
c_bl9 bl9 0 13f
c_blb9 blb9 0 13f
c_sl9 sl9 0 13f
c_slb9 slb9 0 13f
c_bl10 bl10 0 13f
c_blb10 blb10 0 13f
c_sl10 sl10 0 13f
c_slb10 slb10 0 13f
c_bl11 bl11 0 13f
c_blb11 blb11 0 13f
c_sl11 sl11 0 13f
c_slb11 slb11 0 13f
c_bl12 bl12 0 13f
c_blb12 blb12 0 13f
c_sl12 sl12 0 13f
c_slb12 slb12 0 13f
c_bl13 bl13 0 13f
c_blb13 blb13 0 13f
c_sl13 sl13 0 13f
c_slb13 slb13 0 13f
c_bl14 bl14 0 13f
c_blb14 blb14 0 13f
c_sl14 sl14 0 13f
c_slb14 slb14 0 13f
c_bl15 bl15 0 13f
c_blb15 blb15 0 13f
c_sl15 sl15 0 13f
c_slb15 slb15 0 13f
* MATCH: one encoder gate and 5 fF of wire.
xl_match match_b match vdrv 0 sg13g2_inv_1
c_match match 0 5f

* WORD
xw bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl pre srst lat slen emp match vdd 0 cam_word

* INITIAL STATE
* Cells hold the complement of the pattern written; ML and REF start discharged, so the first precharge is real.
.ic v(xw.xc0.q)={vdd} v(xw.xc0.qb)={0}
.ic v(xw.xc1.q)={0} v(xw.xc1.qb)={vdd}
.ic v(xw.xc2.q)={vdd} v(xw.xc2.qb)={0}
.ic v(xw.xc3.q)={0} v(xw.xc3.qb)={vdd}
.ic v(xw.xc4.q)={vdd} v(xw.xc4.qb)={0}
.ic v(xw.xc5.q)={0} v(xw.xc5.qb)={vdd}
.ic v(xw.xc6.q)={vdd} v(xw.xc6.qb)={0}
.ic v(xw.xc7.q)={0} v(xw.xc7.qb)={vdd}
.ic v(xw.xc8.q)={vdd} v(xw.xc8.qb)={0}
.ic v(xw.xc9.q)={0} v(xw.xc9.qb)={vdd}
.ic v(xw.xc10.q)={vdd} v(xw.xc10.qb)={0}
.ic v(xw.xc11.q)={0} v(xw.xc11.qb)={vdd}
.ic v(xw.xc12.q)={vdd} v(xw.xc12.qb)={0}
.ic v(xw.xc13.q)={0} v(xw.xc13.qb)={vdd}
.ic v(xw.xc14.q)={vdd} v(xw.xc14.qb)={0}
.ic v(xw.xc15.q)={0} v(xw.xc15.qb)={vdd}
.ic v(xw.ml)=0 v(xw.xsa.ref)=0

.save v(xw.ml) v(xw.xsa.ref) v(match) v(lat) v(pre) v(srst) v(slen) v(wl) v(sl15) v(slb15) v(xw.xc0.q) v(xw.xc1.q) v(xw.xc2.q) v(xw.xc3.q) v(xw.xc4.q) v(xw.xc5.q) v(xw.xc6.q) v(xw.xc7.q) v(xw.xc8.q) v(xw.xc9.q) v(xw.xc10.q) v(xw.xc11.q) v(xw.xc12.q) v(xw.xc13.q) v(xw.xc14.q) v(xw.xc15.q) v(vdd) i(v_vdd) @n.xw.xsa.xn1.nsg13_lv_nmos[ids] @n.xw.xsa.xn6.nsg13_lv_nmos[ids]

.control
tran 5p 21.4n
let vddv = v(vdd)[1]
let vhalf = vddv/2
* WRITE: both values over their complement; held with WL low while the bitlines toggle, and to the end
let write_errors = 0
meas tran qa0 find v(xw.xc0.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa0 gt vhalf)
meas tran qz0 find v(xw.xc0.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz0 gt vhalf)
meas tran qa1 find v(xw.xc1.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa1 lt vhalf)
meas tran qz1 find v(xw.xc1.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz1 lt vhalf)
meas tran qa2 find v(xw.xc2.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa2 gt vhalf)
meas tran qz2 find v(xw.xc2.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz2 gt vhalf)
meas tran qa3 find v(xw.xc3.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa3 lt vhalf)
meas tran qz3 find v(xw.xc3.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz3 lt vhalf)
meas tran qa4 find v(xw.xc4.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa4 gt vhalf)
meas tran qz4 find v(xw.xc4.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz4 gt vhalf)
meas tran qa5 find v(xw.xc5.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa5 lt vhalf)
meas tran qz5 find v(xw.xc5.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz5 lt vhalf)
meas tran qa6 find v(xw.xc6.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa6 gt vhalf)
meas tran qz6 find v(xw.xc6.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz6 gt vhalf)
meas tran qa7 find v(xw.xc7.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa7 lt vhalf)
meas tran qz7 find v(xw.xc7.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz7 lt vhalf)
meas tran qa8 find v(xw.xc8.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa8 gt vhalf)
meas tran qz8 find v(xw.xc8.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz8 gt vhalf)
meas tran qa9 find v(xw.xc9.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa9 lt vhalf)
meas tran qz9 find v(xw.xc9.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz9 lt vhalf)
meas tran qa10 find v(xw.xc10.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa10 gt vhalf)
meas tran qz10 find v(xw.xc10.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz10 gt vhalf)
meas tran qa11 find v(xw.xc11.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa11 lt vhalf)
meas tran qz11 find v(xw.xc11.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz11 lt vhalf)
meas tran qa12 find v(xw.xc12.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa12 gt vhalf)
meas tran qz12 find v(xw.xc12.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz12 gt vhalf)
meas tran qa13 find v(xw.xc13.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa13 lt vhalf)
meas tran qz13 find v(xw.xc13.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz13 lt vhalf)
meas tran qa14 find v(xw.xc14.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa14 gt vhalf)
meas tran qz14 find v(xw.xc14.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz14 gt vhalf)
meas tran qa15 find v(xw.xc15.q) at=2.3n > /dev/null
let write_errors = write_errors + (qa15 lt vhalf)
meas tran qz15 find v(xw.xc15.q) at=21.4n > /dev/null
let write_errors = write_errors + (qz15 lt vhalf)
* SEARCHES: 0 all bits miss, 1 bit 15 misses, 2 full match, 3 bit 15 misses
let search_errors = 0
meas tran tl0 when v(lat)=$&vhalf rise=1 > /dev/null
meas tran vp0 find v(xw.ml) at=2.60n > /dev/null
meas tran ml0 find v(xw.ml) at=$&tl0 > /dev/null
meas tran rf0 find v(xw.xsa.ref) at=$&tl0 > /dev/null
meas tran tf0 when v(lat)=$&vhalf fall=1 > /dev/null
let tv0 = tf0 - 0.05e-9
meas tran mv0 find v(match) at=$&tv0 > /dev/null
meas tran mh0 find v(match) at=7.40n > /dev/null
let search_errors = search_errors + (mv0 gt vhalf) + (mh0 gt vhalf)
meas tran tl1 when v(lat)=$&vhalf rise=2 > /dev/null
meas tran vp1 find v(xw.ml) at=7.60n > /dev/null
meas tran ml1 find v(xw.ml) at=$&tl1 > /dev/null
meas tran rf1 find v(xw.xsa.ref) at=$&tl1 > /dev/null
meas tran tf1 when v(lat)=$&vhalf fall=2 > /dev/null
let tv1 = tf1 - 0.05e-9
meas tran mv1 find v(match) at=$&tv1 > /dev/null
meas tran mh1 find v(match) at=12.40n > /dev/null
let search_errors = search_errors + (mv1 gt vhalf) + (mh1 gt vhalf)
meas tran tl2 when v(lat)=$&vhalf rise=3 > /dev/null
meas tran vp2 find v(xw.ml) at=12.60n > /dev/null
meas tran ml2 find v(xw.ml) at=$&tl2 > /dev/null
meas tran rf2 find v(xw.xsa.ref) at=$&tl2 > /dev/null
meas tran tf2 when v(lat)=$&vhalf fall=3 > /dev/null
let tv2 = tf2 - 0.05e-9
meas tran mv2 find v(match) at=$&tv2 > /dev/null
meas tran mh2 find v(match) at=17.40n > /dev/null
let search_errors = search_errors + (mv2 lt vhalf) + (mh2 lt vhalf)
meas tran tl3 when v(lat)=$&vhalf rise=4 > /dev/null
meas tran vp3 find v(xw.ml) at=17.60n > /dev/null
meas tran ml3 find v(xw.ml) at=$&tl3 > /dev/null
meas tran rf3 find v(xw.xsa.ref) at=$&tl3 > /dev/null
meas tran tf3 when v(lat)=$&vhalf fall=4 > /dev/null
let tv3 = tf3 - 0.05e-9
meas tran mv3 find v(match) at=$&tv3 > /dev/null
meas tran mh3 find v(match) at=21.4n > /dev/null
let search_errors = search_errors + (mv3 gt vhalf) + (mh3 gt vhalf)
meas tran tm2 when v(match)=$&vhalf rise=1 from=12.5n > /dev/null
* ENERGY of the word from its own supply, one 5 ns period from the search edge
meas tran qmiss integ i(v_vdd) from=7.5n to=12.5n > /dev/null
meas tran qfull integ i(v_vdd) from=12.5n to=17.5n > /dev/null
* SPLIT of the word's energy: the channel current of the ML and REF precharge devices carries the
* restore and the bleed; the rest of the word's supply is the sense amplifier's latch side.
meas tran qml_miss integ @n.xw.xsa.xn1.nsg13_lv_nmos[ids] from=7.5n to=12.5n > /dev/null
meas tran qref_miss integ @n.xw.xsa.xn6.nsg13_lv_nmos[ids] from=7.5n to=12.5n > /dev/null
meas tran qml_full integ @n.xw.xsa.xn1.nsg13_lv_nmos[ids] from=12.5n to=17.5n > /dev/null
meas tran qref_full integ @n.xw.xsa.xn6.nsg13_lv_nmos[ids] from=12.5n to=17.5n > /dev/null
* IDLE CURRENT of the word at the end of the last precharge
meas tran iidle avg i(v_vdd) from=12.2n to=12.5n > /dev/null
* FIGURES
let e_miss_fj = -1e15*qmiss*vddv
let e_full_fj = -1e15*qfull*vddv
let vpre_first_mv = 1000*vp0
let vpre_mv = 1000*vp2
let vpre_after_match_mv = 1000*vp3
let pre_spread_mv = 1000*abs(vp3 - vp2)
let e_ml_miss_fj = 1e15*qml_miss*vddv
let e_ref_miss_fj = 1e15*qref_miss*vddv
let e_latch_miss_fj = e_miss_fj - e_ml_miss_fj - e_ref_miss_fj
let e_ml_full_fj = 1e15*qml_full*vddv
let e_ref_full_fj = 1e15*qref_full*vddv
let e_latch_full_fj = e_full_fj - e_ml_full_fj - e_ref_full_fj
let i_idle_ua = -1e6*iidle
let droop_mv = 1000*(vp2 - ml2)
let margin_mv = 1000*(ml2 - ml3)
let dist_full_mv = 1000*(ml2 - rf2)
let dist_miss_mv = 1000*(rf3 - ml3)
let ml_full_mv = 1000*ml2
let ref_mv = 1000*rf2
let ml_miss_mv = 1000*ml3
let match_full = mv2/vddv
let match_miss = mv3/vddv
let match_full_hold = mh2/vddv
let match_miss_hold = mh3/vddv
let t_lat_ns = 1e9*tl2 - 12.5
let t_match_ns = 1e9*(tm2 - tl2)
print vpre_first_mv
print vpre_mv
print vpre_after_match_mv
print pre_spread_mv
print droop_mv
print margin_mv
print dist_full_mv
print dist_miss_mv
print ml_full_mv
print ref_mv
print ml_miss_mv
print match_full
print match_miss
print match_full_hold
print match_miss_hold
print t_lat_ns
print t_match_ns
print e_miss_fj
print e_full_fj
print e_ml_miss_fj
print e_ref_miss_fj
print e_latch_miss_fj
print e_ml_full_fj
print e_ref_full_fj
print e_latch_full_fj
print i_idle_ua
print search_errors
print write_errors
.endc
.end
