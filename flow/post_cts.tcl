# timing repair after the clock tree

# set the port budgets against the built tree
set ::clock_tree_built 1
source $::env(COMREAD_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
