# ONE CORNER, ROUTED DESIGN, EXTRACTED PARASITICS
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# CONSTRAINTS
if {[check_setup -verbose]} {
    puts "check_setup clean"
} else {
    puts "check_setup failed"
}

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

# WORST SLACK
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
