# Rhovell self-test final report

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# Time the routed parasitics with the 5% derate
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Worst slack at each corner
foreach scene {slow fast} {
  set setup [sta::worst_slack -scene $scene -max]
  set hold [sta::worst_slack -scene $scene -min]
  puts [format "rhovell_bist_report scene=%s setup_ns=%.4f hold_ns=%.4f" $scene $setup $hold]
}

# Worst paths for the log
report_checks -path_delay max -scenes slow -group_path_count 1
report_checks -path_delay min -scenes fast -group_path_count 1

# Physical checks on the final database
set antenna [check_antennas]
set unrouted [expr {[design_is_routed] ? 0 : 1}]
set placement [catch {check_placement -verbose}]
puts [format "rhovell_bist_report antenna_nets=%d unrouted=%d placement=%d" \
  $antenna $unrouted $placement]

# Electrical rule violators for the log
report_check_types -max_slew -max_capacitance -max_fanout -violators

exit
