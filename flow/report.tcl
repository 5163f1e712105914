# One corner per session, as sign-off times it, so no corner's latency leaks into another.
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

# PARASITICS
# The flow's rules are nominal. RC is scaled to max at the slow corner and to min at the fast one,
# about 11 % either way, as sign-off's parasitic corners are.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $::env(FLOW_RC_SCALE) -cc_factor $::env(FLOW_RC_SCALE) -gndc_factor $::env(FLOW_RC_SCALE)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

# REPORTS
set report $::env(FLOW_REPORT)
set file [open $report w]
puts $file "corner $::env(FLOW_CORNER)"
close $file
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
check_setup -verbose >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
