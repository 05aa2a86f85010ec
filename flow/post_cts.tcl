# Timing repair once the clock tree is built
# The flow's own repair after the tree is skipped, because the port budgets must be taken
# again against the tree's mean clock arrival before anything is repaired.
set ::clock_tree_built 1
source $::env(MUNA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
