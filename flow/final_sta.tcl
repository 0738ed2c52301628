# Sign-off timing and electrical rules of the routed decoder, read from 6_final.odb
# Environment: RESULTS_DIR (the flow's results), SDC (flow/constraint.sdc), SLOW_LIB, FAST_LIB.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb

# the flow's own RCX extraction, one process corner for both
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

# the committed SDC, so that the derate is the one in the project's constraints
read_sdc $::env(SDC)

# worst slack a corner, in ns
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts [format "setup_slack_ns %s %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts [format "hold_slack_ns %s %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
report_checks -path_delay min_max -scenes {slow fast} -digits 4

# The counts below crashed OpenROAD (CheckFanouts) when called before this report, so it runs first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"
puts "antenna_violations [check_antennas]"
