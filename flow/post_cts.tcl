# port budgets again, now against the built tree
set ::clock_tree_built 1
source $::env(TX_CORE_FLOW)/tx_core.sdc
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
