# port budgets against the built tree, then the repair that SKIP_CTS_REPAIR_TIMING left out
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
