# nascam_logic within the macro. Every edge that the logic sees besides CLK comes from the search timer or the
# sense amplifiers, and is given as a time after the rising CLK edge. Units: ns and pF.

# TIMER EDGES
# From the timer bench at the conditions of each kit Liberty corner (slow: ss, 1.08 V, 125 C; fast: ff,
# 1.32 V, -40 C), run with --at temp= on the timer of this build, to 10 ps, early edges rounded down and late
# ones up. A timer change that moves an edge must carry it here. A session
# that sets nascam_corner times that corner with its own edges; one that loads both corners, as the flow does
# while it repairs, takes the envelope of the two.
#   open_fall   OPEN falls and closes the capture latches, after an edge that starts an operation
#   open_rise   OPEN rises and reopens them when the operation has ended: a write first, a search at trim
#               code 7 last
#   wlen_rise   WLEN rises in a write
#   slen_rise   SLEN rises in a search and the searchline drivers take KEYQ
#   match_clear SRST first clears MATCH in a search
set edges {
  slow {open_fall {0.11 0.12} open_rise {2.77 4.19} wlen_rise 0.92 slen_rise 0.56 match_clear 0.15}
  fast {open_fall {0.04 0.06} open_rise {1.19 1.76} wlen_rise 0.39 slen_rise 0.24 match_clear 0.06}
}
set timed [expr {[info exists nascam_corner] ? [list $nascam_corner] : [dict keys $edges]}]

proc timer_edge {name end} {
  upvar edges edges timed timed
  set values {}
  foreach corner $timed { lappend values {*}[dict get $edges $corner $name] }
  return [tcl::mathfunc::$end {*}$values]
}

# CLOCK
set period 5.0
create_clock -name clk -period $period [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]

# CAPTURE WINDOW
# The waveform holds the earliest edges of OPEN and the late source latency the spread to the latest, so each
# check takes its worst. OPEN gets no clock tree: the timer drives the latch gates directly.
create_clock -name open -period $period \
    -waveform [list [timer_edge open_rise min] [expr {$period + [timer_edge open_fall min]}]] [get_ports OPEN]
set_clock_latency -source -early 0.0 [get_clocks open]
set_clock_latency -source -late -rise [expr {[timer_edge open_rise max] - [timer_edge open_rise min]}] [get_clocks open]
set_clock_latency -source -late -fall [expr {[timer_edge open_fall max] - [timer_edge open_fall min]}] [get_clocks open]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports OPEN]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# OPERATION INPUTS
# The benches change every input 2.5 ns after a rising edge, through a kit buffer, so each is set up 2.5 ns
# before the edge of its operation and held 2.5 ns after it. Launched from the falling CLK edge, an input meets
# the latches at the close after the next rising edge, and its hold check at the close after its own.
set operation_inputs [get_ports {SEARCH WE KEY[*] DIN[*] WADDR[*] RST_N}]
set_input_delay -clock clk -clock_fall 0.0 $operation_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $operation_inputs

# The enables of the key and write latches are OPEN gated by SEARCH and WE. SEARCH and WE change while OPEN is
# high, where the latches are transparent anyway: only the close by OPEN falling captures, and the latch checks
# time that. The gating checks of the two AND gates are left out.
set_disable_timing -from B -to X [get_cells {u_capture.u_key_open u_capture.u_wr_open}]

# TIMER AND SENSE AMPLIFIER INPUTS
# MATCH is decided after LAT, which the architecture budgets at 1.6 ns after the edge, and 0.35 ns of sense
# amplifier.
set_input_delay -clock clk -min [timer_edge wlen_rise min] [get_ports WLEN]
set_input_delay -clock clk -max [timer_edge wlen_rise max] [get_ports WLEN]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports WLEN]
set_input_delay -clock clk -min [timer_edge match_clear min] [get_ports MATCH[*]]
set_input_delay -clock clk -max 1.95 [get_ports MATCH[*]]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports MATCH[*]]

# RESULT
# ADDR and HIT settle within the 0.9 ns that the architecture budgets from MATCH, 2.85 ns after the edge.
# Load: a flip-flop's D pin (1.5 fF) and 5 fF of wire, as in the benches.
set_output_delay -clock clk -max [expr {$period - 2.85}] [get_ports {ADDR[*] HIT}]
set_output_delay -clock clk -min 0.0 [get_ports {ADDR[*] HIT}]
set_load 0.0065 [get_ports {ADDR[*] HIT}]

# OUTPUTS TO THE ANALOG BLOCKS
# The requests reach the timer's decode, which must be settled at the edge. KEYQ must be settled before SLEN
# rises, and the bitlines and the decoded address at the WL gates before WLEN rises (design review R2), hence
# the negative output delays. The latches reopen only after SLEN and WLEN have fallen, which the timer orders
# and the macro bench checks on transistors, so these outputs have no hold requirement here. Loads: timer and
# searchline driver gates, 10 fF of column wire with 16 access junctions, 32 access gates with 10 fF of wire.
set_output_delay -clock clk -max 0.0 [get_ports {SEARCHQ WEQ}]
set_output_delay -clock clk -max [expr {-[timer_edge slen_rise min]}] [get_ports KEYQ[*]]
set_output_delay -clock clk -max [expr {-[timer_edge wlen_rise min]}] [get_ports {BL[*] BLB[*] WL[*]}]
set_load 0.003 [get_ports {SEARCHQ WEQ}]
set_load 0.004 [get_ports KEYQ[*]]
set_load 0.015 [get_ports {BL[*] BLB[*]}]
set_load 0.032 [get_ports WL[*]]
