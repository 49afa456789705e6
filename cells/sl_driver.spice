.subckt sl_driver D SLEN SL SLB VDD VSS

* KEY COMPLEMENT
XMN1 DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP1 DB D VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* SL GATE
* SLEN sits on the output side of the stack: the key settles before SLEN rises, so the inner node is
* already at VSS and only the output has to discharge.
XMN2 SLN SLEN SLX VSS sg13_lv_nmos w=0.6u l=0.13u   $ SLEN input 3.8 fF a driver
XMN3 SLX D VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP2 SLN SLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP3 SLN D VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* SLB GATE
XMN4 SLBN SLEN SLBX VSS sg13_lv_nmos w=0.6u l=0.13u
XMN5 SLBX DB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP4 SLBN SLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP5 SLBN DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT STAGES
XMN6 SL SLN VSS VSS sg13_lv_nmos w=1.6u l=0.13u     $ 25 fF column, off in 0.33 ns at ss
XMP6 SL SLN VDD VDD sg13_lv_pmos w=2.5u l=0.13u     $ 90% in 0.35 ns at ss from a buf_2 SLEN
XMN7 SLB SLBN VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XMP7 SLB SLBN VDD VDD sg13_lv_pmos w=2.5u l=0.13u

.ends sl_driver
