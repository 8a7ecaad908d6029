# ctrl constraints
current_design ctrl

# clocks
create_clock -name ref -period 125 [get_ports ref_clk]
create_clock -name vco -period 50 [get_ports vco_clk]
create_clock -name cks -period 100 [get_ports cks]

# REF, the VCO and CKS come from separate sources, and every crossing between them is synchronised.
set_clock_groups -asynchronous -group ref -group vco -group cks

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register outputs
# LOCK and TRACK reach the analog switches and a pin, so a fifth of a REF period is left outside.
set_output_delay -clock ref -max 25 [get_ports {lock track}]
set_output_delay -clock ref -min 0 [get_ports {lock track}]

# The tester samples DATA on the falling CKS edge after the rising edge that shifted it.
set_output_delay -clock cks -clock_fall -max 10 [get_ports data]
set_output_delay -clock cks -clock_fall -min 0 [get_ports data]

# asynchronous inputs
# EN asserts the reset at any time and its release passes a two-stage synchroniser in each domain.
set_false_path -from [get_ports en]

# TM1 and TM0 are static while a mode runs, and the mode is synchronised where a clock reads it.
set_false_path -from [get_ports {tm1 tm0}]

# WIDE and SLICE come from the PFD and the slicer at any phase, so their first register is a synchroniser.
set_false_path -from [get_ports {wide slice}] -to [all_registers -data_pins]

# In normal mode SLICE reaches DATA through gates alone, and DATA is read a microsecond after CKS, so 20 ns is loose.
set_max_delay 20 -from [get_ports slice] -to [get_ports data]
