# Timing repair on the built tree, since the port budgets count from its mean arrival
set ::clock_tree_built 1
source $::env(CYC_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
