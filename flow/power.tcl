# ctrl power at the run's activity
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design ctrl
create_clock -name ref -period 125 [get_ports ref_clk]
create_clock -name vco -period 125 [get_ports vco_clk]
create_clock -name cks -period 5000 [get_ports cks]
read_vcd -scope ctrl_cosim/dut @VCD@
report_power -digits 4
report_activity_annotation
