# SDC_FILE is unset in this stage, so the constraints are passed under a name of their own.
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
