# Sign-off timing of one corner

set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

# Load one corner
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
# The clock tree's stage has no routes yet, so its wires are estimated from the placement
if {[info exists ::env(TIMING_STAGE)] && $::env(TIMING_STAGE) eq "cts"} {
  read_db $results/4_cts.odb
  source $::env(TIMING_RC)
  estimate_parasitics -placement
} else {
  read_db $results/6_final.odb
  read_spef $results/6_final.spef
}

# Apply the constraints with the built tree
set ::clock_tree_built 1
source $::env(NOVRLM_SDC)
set_propagated_clock [get_clocks {clk_ser clk_word}]

# Apply the sign-off derate
# The SDC carries the same derate for the flow's repairs. It is set again here so that the
# figure printed below is the one these slacks were timed with.
set derate 0.05
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# Check the constraints
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2
report_clock_latency

# Find the symbol output window
proc symbol_arrival {delay} {
  set ports [get_ports {msb[*] lsb[*]}]
  set ends [find_timing_paths -path_delay $delay -to $ports -group_path_count 1]
  if {[llength $ends] != 1} {
    error "no $delay path to the symbol outputs"
  }
  set point [lindex [get_property [lindex $ends 0] points] end]
  report_checks -path_delay $delay -to $ports -fields {slew cap fanout} -digits 2
  return [get_property $point arrival]
}

# Print the figures in ns and ps
set to_ps [expr {[sta::unit_scale time] * 1e12}]
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e3} {
    error "no constrained path at the $corner corner"
  }
}
puts [format "derate_pct = %.1f" [expr {100.0 * $derate}]]
puts [format "setup_slack_${corner}_ns = %.4f" $setup]
puts [format "hold_slack_${corner}_ns = %.4f" $hold]
puts [format "symbol_window_early_ps = %.1f" $::window_early]
puts [format "symbol_window_late_ps = %.1f" $::window_late]
puts [format "ck2_uncertainty_ps = %.1f" $::ck2_uncertainty]
if {$corner eq "slow"} {
  puts [format "output_change_latest_slow_ps = %.1f" [expr {[symbol_arrival max] * $to_ps}]]
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
} else {
  puts [format "output_change_earliest_fast_ps = %.1f" [expr {[symbol_arrival min] * $to_ps}]]
}
