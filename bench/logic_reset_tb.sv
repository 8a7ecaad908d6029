// Logic reset test
//
// Holds EN low with every input driven and the clocks running, releases it, and samples the
// outputs every 50 ns in normal mode and then in count mode with CKS shifting. It prints each
// output that was ever unknown (x or z) and "reset_unknowns = N", the number of such outputs.
`timescale 1ns / 1ps
module logic_reset_tb;

  // EN starts unknown so that driving it low is an edge, as on the pin
  logic en;
  logic tm1 = 0, tm0 = 0, ref_clk = 0, vco_clk = 0, wide = 0, cks = 0, slice = 0;
  logic open_loop, lock, track, data;
  bit unknown[4];
  bit sampling = 0;
  string names[4] = '{"OPEN", "LOCK", "TRACK", "DATA"};

  ctrl dut (.*);

  // REF 8 MHz, VCO 8.3 MHz, SLICE and CKS at 200 kHz
  always #62.5 ref_clk = ~ref_clk;
  always #60.24 vco_clk = ~vco_clk;
  always #2500 slice = ~slice;
  always #2500 cks = ~cks;

  // WIDE for the first microseconds after release, as in acquisition
  always @(posedge ref_clk) wide <= en && $realtime < 3000 ? ~wide : 1'b0;

  always #50 if (sampling) begin
    logic [3:0] outputs;
    outputs = {data, track, lock, open_loop};
    for (int i = 0; i < 4; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1;
  end

  initial begin
    int count;
    en = 0;
    #1000 sampling = 1;
    #1000 en = 1;
    #30000;
    // count mode from a reset
    en = 0;
    tm1 = 1;
    #1000 en = 1;
    #100000;
    sampling = 0;
    count = 0;
    for (int i = 0; i < 4; i++)
      if (unknown[i]) begin
        $display("unknown %s after reset", names[i]);
        count++;
      end
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
