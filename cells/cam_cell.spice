.subckt cam_cell BL BLB WL SL SLB ML VDD VSS
* STORAGE
XP1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ weak pull-up, loses to access at sf
XN1 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ pull-down
XP2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ weak pull-up, loses to access at sf
XN2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ pull-down
* ACCESS
XN3 BL WL q VSS sg13_lv_nmos w=0.3u l=0.13u     $ 2x pull-up width for write at sf
XN4 BLB WL qb VSS sg13_lv_nmos w=0.3u l=0.13u   $ 2x pull-up width for write at sf
* COMPARE
XN5 ML q n1 VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum: hot leakage sets droop
XN6 n1 SLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XN7 ML qb n2 VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum: hot leakage sets droop
XN8 n2 SL VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum
.ends
