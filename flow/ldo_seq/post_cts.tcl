# PORT BUDGETS AGAINST THE TREE
# SDC_FILE is unset by this step, hence the design's own variable.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
