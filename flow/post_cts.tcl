# Repair after the tree with propagated clocks; SDC_FILE is unset at this stage, so the
# constraints come in under CONTROLLER_SDC
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
