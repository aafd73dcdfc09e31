# Repair after clock tree synthesis

# Take port budgets from the built trees
set ::clock_tree_built 1
source $::env(VCO_CAL_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
