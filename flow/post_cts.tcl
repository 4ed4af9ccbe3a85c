# After the clock tree: the constraints again, now against the built tree, then the timing repair
# that the flow skips at this step.
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
