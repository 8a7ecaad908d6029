# ctrl timing, one corner a session
# The flow's own sessions load both corners together, so each corner is timed here alone on the routed netlist.
read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design ctrl

# constraints and parasitics
set ::clock_tree_built 1
source $::env(CTRL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# registers without a clock, loops and generated clocks
check_setup -verbose -no_clock -loops -generated_clocks > $::env(CORNER_CHECKS)

# worst path of each group
report_checks -path_delay $::env(CORNER_CHECK) -group_path_count 1 -digits 4 > $::env(CORNER_REPORT)
