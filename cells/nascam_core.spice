.subckt nascam_core CLK RST_N SEARCHQ WEQ KEYQ0 KEYQ1 KEYQ2 KEYQ3 KEYQ4 KEYQ5 KEYQ6 KEYQ7 KEYQ8 KEYQ9 KEYQ10 KEYQ11 KEYQ12 KEYQ13 KEYQ14 KEYQ15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 TRIM0 TRIM1 TRIM2 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 WLEN OPEN VDD VSS

* TIMING
xtimer CLK RST_N SEARCHQ WEQ lat pre srst slen start emp WLEN OPEN VDD VSS search_timer
xdelay start TRIM0 TRIM1 TRIM2 lat VDD VSS delay_line

* CONTROL WIRES
* Each runs the height of the sense-amplifier column (16 words x 3 um) plus about 30 um from the timer,
* on Metal2 at about 0.2 fF/um.
cw_pre pre VSS 16f
cw_srst srst VSS 16f
cw_slen slen VSS 16f
cw_lat lat VSS 16f
cw_emp emp VSS 16f

* SEARCHLINE DRIVERS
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

* COLUMN WIRES
* SL, SLB, BL and BLB run over 16 words at 3 um pitch: about 48 um of Metal2 at 0.2 fF/um.
cw_sl0 sl0 VSS 10f
cw_slb0 slb0 VSS 10f
cw_bl0 BL0 VSS 10f
cw_blb0 BLB0 VSS 10f
cw_sl1 sl1 VSS 10f
cw_slb1 slb1 VSS 10f
cw_bl1 BL1 VSS 10f
cw_blb1 BLB1 VSS 10f
cw_sl2 sl2 VSS 10f
cw_slb2 slb2 VSS 10f
cw_bl2 BL2 VSS 10f
cw_blb2 BLB2 VSS 10f
cw_sl3 sl3 VSS 10f
cw_slb3 slb3 VSS 10f
cw_bl3 BL3 VSS 10f
cw_blb3 BLB3 VSS 10f
cw_sl4 sl4 VSS 10f
cw_slb4 slb4 VSS 10f
cw_bl4 BL4 VSS 10f
cw_blb4 BLB4 VSS 10f
cw_sl5 sl5 VSS 10f
cw_slb5 slb5 VSS 10f
cw_bl5 BL5 VSS 10f
cw_blb5 BLB5 VSS 10f
cw_sl6 sl6 VSS 10f
cw_slb6 slb6 VSS 10f
cw_bl6 BL6 VSS 10f
cw_blb6 BLB6 VSS 10f
cw_sl7 sl7 VSS 10f
cw_slb7 slb7 VSS 10f
cw_bl7 BL7 VSS 10f
cw_blb7 BLB7 VSS 10f
cw_sl8 sl8 VSS 10f
cw_slb8 slb8 VSS 10f
cw_bl8 BL8 VSS 10f
cw_blb8 BLB8 VSS 10f
cw_sl9 sl9 VSS 10f
cw_slb9 slb9 VSS 10f
cw_bl9 BL9 VSS 10f
cw_blb9 BLB9 VSS 10f
cw_sl10 sl10 VSS 10f
cw_slb10 slb10 VSS 10f
cw_bl10 BL10 VSS 10f
cw_blb10 BLB10 VSS 10f
cw_sl11 sl11 VSS 10f
cw_slb11 slb11 VSS 10f
cw_bl11 BL11 VSS 10f
cw_blb11 BLB11 VSS 10f
cw_sl12 sl12 VSS 10f
cw_slb12 slb12 VSS 10f
cw_bl12 BL12 VSS 10f
cw_blb12 BLB12 VSS 10f
cw_sl13 sl13 VSS 10f
cw_slb13 slb13 VSS 10f
cw_bl13 BL13 VSS 10f
cw_blb13 BLB13 VSS 10f
cw_sl14 sl14 VSS 10f
cw_slb14 slb14 VSS 10f
cw_bl14 BL14 VSS 10f
cw_blb14 BLB14 VSS 10f
cw_sl15 sl15 VSS 10f
cw_slb15 slb15 VSS 10f
cw_bl15 BL15 VSS 10f
cw_blb15 BLB15 VSS 10f

* WORDS
* A wordline runs along 16 cells at about 4 um pitch: about 64 um of Metal1/2, 13 fF.
cw_wl0 WL0 VSS 13f
cw_wl1 WL1 VSS 13f
cw_wl2 WL2 VSS 13f
cw_wl3 WL3 VSS 13f
cw_wl4 WL4 VSS 13f
cw_wl5 WL5 VSS 13f
cw_wl6 WL6 VSS 13f
cw_wl7 WL7 VSS 13f
cw_wl8 WL8 VSS 13f
cw_wl9 WL9 VSS 13f
cw_wl10 WL10 VSS 13f
cw_wl11 WL11 VSS 13f
cw_wl12 WL12 VSS 13f
cw_wl13 WL13 VSS 13f
cw_wl14 WL14 VSS 13f
cw_wl15 WL15 VSS 13f
xw0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL0 pre srst lat slen emp MATCH0 VDD VSS cam_word
xw1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL1 pre srst lat slen emp MATCH1 VDD VSS cam_word
xw2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL2 pre srst lat slen emp MATCH2 VDD VSS cam_word
xw3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL3 pre srst lat slen emp MATCH3 VDD VSS cam_word
xw4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL4 pre srst lat slen emp MATCH4 VDD VSS cam_word
xw5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL5 pre srst lat slen emp MATCH5 VDD VSS cam_word
xw6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL6 pre srst lat slen emp MATCH6 VDD VSS cam_word
xw7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL7 pre srst lat slen emp MATCH7 VDD VSS cam_word
xw8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL8 pre srst lat slen emp MATCH8 VDD VSS cam_word
xw9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL9 pre srst lat slen emp MATCH9 VDD VSS cam_word
xw10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL10 pre srst lat slen emp MATCH10 VDD VSS cam_word
xw11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL11 pre srst lat slen emp MATCH11 VDD VSS cam_word
xw12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL12 pre srst lat slen emp MATCH12 VDD VSS cam_word
xw13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL13 pre srst lat slen emp MATCH13 VDD VSS cam_word
xw14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL14 pre srst lat slen emp MATCH14 VDD VSS cam_word
xw15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 WL15 pre srst lat slen emp MATCH15 VDD VSS cam_word
.ends nascam_core
