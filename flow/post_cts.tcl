# Repair after the clock tree

# Read the SDC again so that port delays follow the tree
set ::clock_tree_built 1
source $::env(UMBRACK_SDC)
estimate_parasitics -placement

# Repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose
