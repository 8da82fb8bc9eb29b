read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design test_ctrl
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
