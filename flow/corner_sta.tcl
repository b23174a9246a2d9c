# The flow's own reports give one worst slack over both corners, so each corner is timed here
# alone, on the final database with the flow's SPEF. OpenRCX has one set of rules on this
# platform, so both corners see the same nominal RC.
read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# UNCONSTRAINED ENDPOINTS
check_setup -verbose
