# Routed timing of cal_sar at one corner
#
# Run by flow/cal_sar.tcl, one openroad session a corner, so no corner's latency mixes with another's:
#   FLOW_ODB, FLOW_SPEF  the routed design and its extracted parasitics
#   FLOW_SDC             flow/cal_sar.sdc, with its 5% derate
#   FLOW_LIB             the corner's Liberty
# Prints "timing: worst setup SLACK" and "timing: worst hold SLACK" in ns, with the worst paths.

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIB} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "timing: missing $name"
        exit 1
    }
}

# design, corner, constraints, parasitics
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# worst paths, for the log
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_checks -path_delay min_max -to [get_ports comp_clk] -digits 3
report_checks -path_delay max -from [get_ports comp_out] -digits 3
check_setup -verbose

# worst slack over every path group, recovery and removal included
puts "timing: worst setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "timing: worst hold [sta::format_time [sta::worst_slack_cmd min] 4]"
exit 0
