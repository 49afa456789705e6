# Timing of the routed logic at one kit corner, with the flow's extracted parasitics and the corner's own
# timer edges. Run by benches/flow.py, once a corner.
set corner $::env(NASCAM_CORNER)
set results $::env(NASCAM_RESULTS)

read_liberty $::env(NASCAM_LIBERTY)
read_db $results/6_final.odb
set nascam_corner $corner
read_sdc $::env(NASCAM_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# REPORTS
# Every endpoint's worst path in full, so that latch paths carry their time borrowing. Each report starts
# with the library that timed it.
proc report {check delay} {
  set file $::env(NASCAM_REPORTS)/${check}_$::corner.rpt
  set stream [open $file w]
  puts $stream "library [get_name [get_libs *]]"
  close $stream
  report_checks -path_delay $delay -group_path_count 100000 -endpoint_path_count 1 -digits 4 \
      -format full_clock_expanded >> $file
}

report setup max
report hold min
report_checks -unconstrained -format end
check_setup -verbose
