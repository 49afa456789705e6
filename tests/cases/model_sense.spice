* A small sense amplifier in the shape of mlsa: precharge, bleed, a three-high REF replica and the input pair.
.subckt sense LINE PRE LAT SLEN OUT VDD VSS
XN1 VDD PRE LINE VSS sg13_lv_nmos w=1u l=0.13u
XN2 LINE PRE b1 VSS sg13_lv_nmos w=0.15u l=0.13u
XN3 b1 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u
XN6 VDD PRE ref VSS sg13_lv_nmos w=1u l=0.13u
XN7 ref PRE b2 VSS sg13_lv_nmos w=0.15u l=0.13u
XN8 b2 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u
XP10 gon SLEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN10 gon SLEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XR1 ref VDD r1 VSS sg13_lv_nmos w=0.15u l=0.13u
XR2 r1 gon r2 VSS sg13_lv_nmos w=0.15u l=0.13u  $ the switched device
XR3 r2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP21 t LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP22 sideline LINE t VDD sg13_lv_pmos w=2u l=0.3u
XP23 sideref ref t VDD sg13_lv_pmos w=2u l=0.3u
cw_ref ref VSS 11f
.ends
