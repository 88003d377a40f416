# Timing repair after the clock tree

# Read the constraints again, so the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(CTRL_SDC)

repair_timing_helper
detailed_placement
