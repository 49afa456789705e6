* Two PMOS gated by the line: the latch's input is ambiguous.
.subckt sense LINE PRE LAT SLEN OUT VDD VSS
XR1 ref VDD r1 VSS sg13_lv_nmos w=0.15u l=0.13u
XR2 r1 SLEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP22 a LINE t VDD sg13_lv_pmos w=2u l=0.3u
XP24 b LINE t VDD sg13_lv_pmos w=2u l=0.3u
XP23 c ref t VDD sg13_lv_pmos w=2u l=0.3u
.ends
