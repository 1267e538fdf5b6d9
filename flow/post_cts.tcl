# After the tree: derived clocks, port budgets, and the timing repair that the stock step skips
# SDC_FILE is unset at this stage, so the flow passes the path under its own name.
set ::clock_tree_built 1
source $::env(BOAS_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
