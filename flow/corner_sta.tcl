# Routed timing at one corner

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Read the constraints with the built tree, as the post-CTS repair did
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
