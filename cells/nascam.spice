.subckt nascam CLK RST_N SEARCH WE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 WADDR0 WADDR1 WADDR2 WADDR3 TRIM0 TRIM1 TRIM2 ADDR0 ADDR1 ADDR2 ADDR3 HIT VDD VSS

* LOGIC
xlogic VDD VSS CLK RST_N open wlen SEARCH WE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 WADDR0 WADDR1 WADDR2 WADDR3 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 searchq weq keyq0 keyq1 keyq2 keyq3 keyq4 keyq5 keyq6 keyq7 keyq8 keyq9 keyq10 keyq11 keyq12 keyq13 keyq14 keyq15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 ADDR0 ADDR1 ADDR2 ADDR3 HIT nascam_logic

* CORE
xcore CLK RST_N searchq weq keyq0 keyq1 keyq2 keyq3 keyq4 keyq5 keyq6 keyq7 keyq8 keyq9 keyq10 keyq11 keyq12 keyq13 keyq14 keyq15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 TRIM0 TRIM1 TRIM2 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 wlen open VDD VSS nascam_core

* WIRES BETWEEN LOGIC AND CORE
* MATCH runs about 40 um from each sense amplifier to the encoder; OPEN reaches about 40 latches over 100 um.
cw_match0 match0 VSS 8f
cw_match1 match1 VSS 8f
cw_match2 match2 VSS 8f
cw_match3 match3 VSS 8f
cw_match4 match4 VSS 8f
cw_match5 match5 VSS 8f
cw_match6 match6 VSS 8f
cw_match7 match7 VSS 8f
cw_match8 match8 VSS 8f
cw_match9 match9 VSS 8f
cw_match10 match10 VSS 8f
cw_match11 match11 VSS 8f
cw_match12 match12 VSS 8f
cw_match13 match13 VSS 8f
cw_match14 match14 VSS 8f
cw_match15 match15 VSS 8f
cw_open open VSS 20f
cw_wlen wlen VSS 8f
.ends nascam
