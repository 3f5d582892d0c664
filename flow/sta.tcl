# Worst slacks of the routed decoder at one Liberty corner, with its extracted parasitics.
# LIBERTY, NETLIST, SPEF and SDC come from the environment.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design amp_ctrl

# The SDC's port budgets count from the built tree, and its set_load needs the SPEF read again.
read_spef $::env(SPEF)
set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
