.subckt delay_line START TRIM0 TRIM1 TRIM2 LAT VDD VSS

* TRIM INVERSION
* A set TRIM bit turns its leg off, so code 0 is fastest and code 7 runs on the base leg alone.
XMT0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMT1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMT2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* STARVED STAGE
* One stage on a small timing node: its energy goes as the starved current times the delay, so the current
* is cut rather than the node made large. The base leg is a stack of minimum NMOS, the compare stack's
* device, so code 7 follows the matchline pull-down over process, supply and temperature. The trim units
* are identical long two-high stacks repeated 1, 2 and 4 times, so each bit weighs twice the one below.
* The launch switch sits on the S side: the legs' inner nodes start at VSS and take their charge from S,
* not from VDD.
XMRS S START VDD VDD sg13_lv_pmos w=0.3u l=0.13u         $ reset, S high while START is low
XMLN S START F VSS sg13_lv_nmos w=0.3u l=0.13u          $ launch switch
XMCS VSS S VSS VSS sg13_lv_nmos w=0.95u l=1u           $ timing capacitor, about 14 fF: code 4 about 0.9 ns at ss
* base leg, six high: about 16 uA at tt, code 7 at ss within the edge-to-DONE window
XMB0 F VDD B1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB1 B1 VDD B2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB2 B2 VDD B3 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB3 B3 VDD B4 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB4 B4 VDD B5 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB5 B5 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TRIM0 leg, 1 unit
XMU00A F TB0 U00 VSS sg13_lv_nmos w=0.15u l=4u   $ unit, about 2.3 uA at tt
XMU00B U00 VDD VSS VSS sg13_lv_nmos w=0.15u l=4u
* TRIM1 leg, 2 units
XMU10A F TB1 U10 VSS sg13_lv_nmos w=0.15u l=4u
XMU10B U10 VDD VSS VSS sg13_lv_nmos w=0.15u l=4u
XMU11A F TB1 U11 VSS sg13_lv_nmos w=0.15u l=4u
XMU11B U11 VDD VSS VSS sg13_lv_nmos w=0.15u l=4u
* TRIM2 leg, 4 units
XMU20A F TB2 U20 VSS sg13_lv_nmos w=0.15u l=4u
XMU20B U20 VDD VSS VSS sg13_lv_nmos w=0.15u l=4u
XMU21A F TB2 U21 VSS sg13_lv_nmos w=0.15u l=4u
XMU21B U21 VDD VSS VSS sg13_lv_nmos w=0.15u l=4u
XMU22A F TB2 U22 VSS sg13_lv_nmos w=0.15u l=4u
XMU22B U22 VDD VSS VSS sg13_lv_nmos w=0.15u l=4u
XMU23A F TB2 U23 VSS sg13_lv_nmos w=0.15u l=4u
XMU23B U23 VDD VSS VSS sg13_lv_nmos w=0.15u l=4u

* REGENERATION
* R is a dynamic node: cleared by SB while START is low, charged by the PMOS once S has fallen by a PMOS
* threshold. R then pulls S down through XMF1, so R snaps high; no inverter conducts through the slow fall of S.
XMSBN SB START VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSBP SB START VDD VDD sg13_lv_pmos w=1.5u l=0.13u      $ SB drives the LAT pull-down, 5 fF
XMRP R S VDD VDD sg13_lv_pmos w=1u l=0.13u              $ detector, its gate is part of the timing node
XMRN R SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u           $ clear
XMF1 S R G VSS sg13_lv_nmos w=0.5u l=0.13u              $ positive feedback
XMF2 G START VSS VSS sg13_lv_nmos w=0.5u l=0.13u        $ off in reset, so S rises freely

* LAT DRIVER
* X = not (START and R); LAT = not X, pulled down by SB. The pull-up and pull-down have separate gates
* so neither conducts through the other's edge, and START low turns LAT off in two gate delays.
XMD1N X R DM VSS sg13_lv_nmos w=3u l=0.13u
XMD2N DM START VSS VSS sg13_lv_nmos w=3u l=0.13u        $ X falls in 0.08 ns at tt
XMD1P X R VDD VDD sg13_lv_pmos w=0.3u l=0.13u           $ hold only, R never falls while START is high
XMD2P X START VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ reset
XMON LAT SB VSS VSS sg13_lv_nmos w=2.5u l=0.13u         $ LAT reset in 0.14 ns at tt
XMOP LAT X VDD VDD sg13_lv_pmos w=14u l=0.13u           $ 136 fF of LAT load and the latches firing on it

.ends delay_line
