# Yosys script for nascam_logic on sg13g2_stdcell (typical Liberty); run from the project root by make.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# READ
read_liberty -lib $lib
read_slang --top nascam_logic {*}[lsort [glob rtl/*.sv]]
hierarchy -check -top nascam_logic

# SYNTHESISE
synth -top nascam_logic -flatten
# VALID as the full flop with both outputs, as budgeted
dfflibmap -liberty $lib -dont_use sg13g2_dfrbpq_* -dont_use sg13g2_sdf* -dont_use sg13g2_dlhr* -dont_use sg13g2_dlhrq*
# SOP balancing before mapping: the default script maps Y0 as a 7-gate ripple chain
# (MATCH1 to ADDR0 0.82 ns at ss); balanced, about 20% shorter by ABC's estimate
abc -liberty $lib -script {+strash;&get -n;&st;&if -g;&st;&dch;&nf;&put}
opt_clean -purge

# CONSTANTS AND PORT ALIASES
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit

# WRITE
tee -o build/nascam_logic.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/nascam_logic.v
