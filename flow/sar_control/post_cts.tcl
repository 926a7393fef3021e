# Timing repair after the clock tree

# Reload the constraints against the built tree
set ::clock_tree_built 1
source $::env(SAR_CONTROL_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
