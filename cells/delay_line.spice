.subckt delay_line START TRIM0 TRIM1 TRIM2 LAT VDD VSS

* TRIM INVERSION
* A set TRIM bit turns its leg off, so code 0 is fastest and code 7 runs on the base leg alone.
XMT0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMT0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMT1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMT1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMT2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMT2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* STARVED STAGE 1
* Every unit is a two-high stack of minimum NMOS like a compare stack, so the delay follows the
* matchline pull-down over process, supply and temperature. Units are repeated, not widened: a 0.15 um
* device carries less than half the current of a 0.3 um one, which would make the odd codes uneven.
XMP1 S1 START VDD VDD sg13_lv_pmos w=1u l=0.13u          $ reset, S1 high while START is low
XMN1 S1 START F1 VSS sg13_lv_nmos w=2u l=0.13u           $ launch switch, never limits the current
XMC1 VSS S1 VSS VSS sg13_lv_nmos w=4.6u l=1.5u           $ timing capacitor, about 90 fF: code 4 near 0.7 ns at tt
* base leg, 5 units: code 7 at ss within 1.6 ns
XMB10A F1 VDD B1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB10B B1 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB11A F1 VDD B1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB11B B1 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB12A F1 VDD B1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB12B B1 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB13A F1 VDD B1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB13B B1 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB14A F1 VDD B1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB14B B1 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TRIM0 leg, 1 unit
XML100A F1 TB0 L10 VSS sg13_lv_nmos w=0.15u l=0.13u
XML100B L10 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TRIM1 leg, 2 units
XML110A F1 TB1 L11 VSS sg13_lv_nmos w=0.15u l=0.13u
XML110B L11 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML111A F1 TB1 L11 VSS sg13_lv_nmos w=0.15u l=0.13u
XML111B L11 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TRIM2 leg, 4 units
XML120A F1 TB2 L12 VSS sg13_lv_nmos w=0.15u l=0.13u
XML120B L12 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML121A F1 TB2 L12 VSS sg13_lv_nmos w=0.15u l=0.13u
XML121B L12 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML122A F1 TB2 L12 VSS sg13_lv_nmos w=0.15u l=0.13u
XML122B L12 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML123A F1 TB2 L12 VSS sg13_lv_nmos w=0.15u l=0.13u
XML123B L12 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

XMR1N R1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMR1P R1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* STARVED STAGE 2
XMP2 S2 R1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP2R S2 START VDD VDD sg13_lv_pmos w=1u l=0.13u         $ reset from START, not through stage 1
XMN2 S2 R1 F2 VSS sg13_lv_nmos w=2u l=0.13u
XMC2 VSS S2 VSS VSS sg13_lv_nmos w=4.6u l=1.5u
* base leg, 5 units: code 7 at ss within 1.6 ns
XMB20A F2 VDD B2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB20B B2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB21A F2 VDD B2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB21B B2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB22A F2 VDD B2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB22B B2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB23A F2 VDD B2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB23B B2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB24A F2 VDD B2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMB24B B2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TRIM0 leg, 1 unit
XML200A F2 TB0 L20 VSS sg13_lv_nmos w=0.15u l=0.13u
XML200B L20 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TRIM1 leg, 2 units
XML210A F2 TB1 L21 VSS sg13_lv_nmos w=0.15u l=0.13u
XML210B L21 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML211A F2 TB1 L21 VSS sg13_lv_nmos w=0.15u l=0.13u
XML211B L21 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TRIM2 leg, 4 units
XML220A F2 TB2 L22 VSS sg13_lv_nmos w=0.15u l=0.13u
XML220B L22 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML221A F2 TB2 L22 VSS sg13_lv_nmos w=0.15u l=0.13u
XML221B L22 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML222A F2 TB2 L22 VSS sg13_lv_nmos w=0.15u l=0.13u
XML222B L22 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML223A F2 TB2 L22 VSS sg13_lv_nmos w=0.15u l=0.13u
XML223B L22 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LAT DRIVER
* LAT = START and not S2. START low pulls LAT down through SB in two gate delays, whatever the
* state of the starved stages.
XMSBN SB START VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMSBP SB START VDD VDD sg13_lv_pmos w=4u l=0.13u
XMON1 LAT S2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMON2 LAT SB VSS VSS sg13_lv_nmos w=5u l=0.13u           $ fast reset of 65 fF
XMOP1 LAT S2 LP VDD sg13_lv_pmos w=8u l=0.13u            $ 16 sense amplifiers and wire
XMOP2 LP SB VDD VDD sg13_lv_pmos w=8u l=0.13u

.ends delay_line
