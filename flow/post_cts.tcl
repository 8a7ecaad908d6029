# ctrl timing repair on the built tree
# The SDC is read again with the tree built, so that the repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
