* SUPPLIES
* The macro runs as its copy with a supply for each block, whose currents add up to the VDD pin's; bench
* drivers and loads have theirs.
v_vdd vdd 0 {vdd}
v_vdd_logic vdd_logic 0 {vdd}
v_vdd_timer vdd_timer 0 {vdd}
v_vdd_delay vdd_delay 0 {vdd}
v_vdd_sl vdd_sl 0 {vdd}
v_vdd_word vdd_word 0 {vdd}
v_drv vdrv 0 {vdd}

* INPUT DRIVERS
xb_clk clk in_clk vdrv 0 sg13g2_buf_4
xb_rst_n rst_n in_rst_n vdrv 0 sg13g2_buf_2
xb_search search in_search vdrv 0 sg13g2_buf_2
xb_we we in_we vdrv 0 sg13g2_buf_2
xb_key0 key0 in_key0 vdrv 0 sg13g2_buf_2
xb_key1 key1 in_key1 vdrv 0 sg13g2_buf_2
xb_key2 key2 in_key2 vdrv 0 sg13g2_buf_2
xb_key3 key3 in_key3 vdrv 0 sg13g2_buf_2
xb_key4 key4 in_key4 vdrv 0 sg13g2_buf_2
xb_key5 key5 in_key5 vdrv 0 sg13g2_buf_2
xb_key6 key6 in_key6 vdrv 0 sg13g2_buf_2
xb_key7 key7 in_key7 vdrv 0 sg13g2_buf_2
xb_key8 key8 in_key8 vdrv 0 sg13g2_buf_2
xb_key9 key9 in_key9 vdrv 0 sg13g2_buf_2
xb_key10 key10 in_key10 vdrv 0 sg13g2_buf_2
xb_key11 key11 in_key11 vdrv 0 sg13g2_buf_2
xb_key12 key12 in_key12 vdrv 0 sg13g2_buf_2
xb_key13 key13 in_key13 vdrv 0 sg13g2_buf_2
xb_key14 key14 in_key14 vdrv 0 sg13g2_buf_2
xb_key15 key15 in_key15 vdrv 0 sg13g2_buf_2
xb_din0 din0 in_din0 vdrv 0 sg13g2_buf_2
xb_din1 din1 in_din1 vdrv 0 sg13g2_buf_2
xb_din2 din2 in_din2 vdrv 0 sg13g2_buf_2
xb_din3 din3 in_din3 vdrv 0 sg13g2_buf_2
xb_din4 din4 in_din4 vdrv 0 sg13g2_buf_2
xb_din5 din5 in_din5 vdrv 0 sg13g2_buf_2
xb_din6 din6 in_din6 vdrv 0 sg13g2_buf_2
xb_din7 din7 in_din7 vdrv 0 sg13g2_buf_2
xb_din8 din8 in_din8 vdrv 0 sg13g2_buf_2
xb_din9 din9 in_din9 vdrv 0 sg13g2_buf_2
xb_din10 din10 in_din10 vdrv 0 sg13g2_buf_2
xb_din11 din11 in_din11 vdrv 0 sg13g2_buf_2
xb_din12 din12 in_din12 vdrv 0 sg13g2_buf_2
xb_din13 din13 in_din13 vdrv 0 sg13g2_buf_2
xb_din14 din14 in_din14 vdrv 0 sg13g2_buf_2
xb_din15 din15 in_din15 vdrv 0 sg13g2_buf_2
xb_waddr0 waddr0 in_waddr0 vdrv 0 sg13g2_buf_2
xb_waddr1 waddr1 in_waddr1 vdrv 0 sg13g2_buf_2
xb_waddr2 waddr2 in_waddr2 vdrv 0 sg13g2_buf_2
xb_waddr3 waddr3 in_waddr3 vdrv 0 sg13g2_buf_2

* TRIM CODE
v_trim0 in_trim0 0 {vdd*(code - 2*floor(code/2))}
v_trim1 in_trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
v_trim2 in_trim2 0 {vdd*floor(code/4)}
xb_trim0 trim0 in_trim0 vdrv 0 sg13g2_buf_2
xb_trim1 trim1 in_trim1 vdrv 0 sg13g2_buf_2
xb_trim2 trim2 in_trim2 vdrv 0 sg13g2_buf_2

* DEVICE UNDER TEST
xdut clk rst_n search we key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 waddr0 waddr1 waddr2 waddr3 trim0 trim1 trim2 addr0 addr1 addr2 addr3 hit vdd 0 nascam_split

* OUTPUT LOADS
* Each output drives a flip-flop's D pin and 5 fF of wire.
xl_addr0 addr0_q addr0_qn 0 addr0 vdrv vdrv 0 sg13g2_dfrbp_1
cl_addr0 addr0 0 5f
xl_addr1 addr1_q addr1_qn 0 addr1 vdrv vdrv 0 sg13g2_dfrbp_1
cl_addr1 addr1 0 5f
xl_addr2 addr2_q addr2_qn 0 addr2 vdrv vdrv 0 sg13g2_dfrbp_1
cl_addr2 addr2 0 5f
xl_addr3 addr3_q addr3_qn 0 addr3 vdrv vdrv 0 sg13g2_dfrbp_1
cl_addr3 addr3 0 5f
xl_hit hit_q hit_qn 0 hit vdrv vdrv 0 sg13g2_dfrbp_1
cl_hit hit 0 5f
