# REPAIR AFTER THE TREE
set ::clock_tree_built 1
# read under a name of our own: the flow unsets SDC_FILE by this stage
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
