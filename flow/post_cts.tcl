# ctrl timing repair on the built tree
# The flow skips its own repair after the clock tree, so the SDC is read again with the tree built
# and port delays and clocks are then propagated before the repair.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
