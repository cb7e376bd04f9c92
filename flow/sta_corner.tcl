# Routed control at one Liberty corner, with the extracted parasitics

read_liberty $::env(WEYDET_LIBERTY)
read_verilog $::env(WEYDET_RESULTS)/6_final.v
link_design weydet_ctrl

set ::clock_tree_built 1
set ::weydet_corner $::env(WEYDET_CORNER)
source $::env(WEYDET_SDC)
read_spef $::env(WEYDET_RESULTS)/6_final.spef

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
