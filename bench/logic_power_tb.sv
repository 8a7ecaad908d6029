// Logic activity on the acceptance timeline
//
// Runs the synthesised netlist around the loop model as bench/demod.sp drives the chip: EN at
// 1 us, 8 MHz IF to 21 us, then 1 0 1 1 1 0 0 0 at +-300 kHz, 5 us a bit, with CKS rising at
// 4 us and every 5 us after. The module takes the name of the d_cosim wrapper, so that the
// activity lands at the scope that flow/power.tcl reads, ctrl_cosim/dut.
`timescale 1ns / 1ps
module ctrl_cosim;

  localparam real CARRIER = 8e6;
  localparam real DEVIATION = 300e3;
  localparam string PATTERN = "10111000";

  real atest_v = 0.6;
`include "logic_loop.svh"

  // CKS: high for 2.5 us from 4 us, every 5 us
  initial begin
    #4000;
    forever begin
      cks = 1;
      #2500 cks = 0;
      #2500;
    end
  end

  initial begin
    $dumpfile("ctrl.vcd");
    $dumpvars(0, dut);
    en = 0;
    #1000 en = 1;
    #20000;
    for (int i = 0; i < PATTERN.len(); i++) begin
      if_hz = CARRIER + (PATTERN[i] == "1" ? DEVIATION : -DEVIATION);
      #5000;
    end
    $display("lock = %b, track = %b at the end", lock, track);
    $finish;
  end

endmodule
