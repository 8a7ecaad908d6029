// mast-lock clock gate
// The kit's latch-based gate, kept as a named cell so that synthesis and the flow keep it.
module ctrl_cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);

  sg13g2_lgcp_1 latch_gate (
      .CLK (clk),
      .GATE(en),
      .GCLK(gclk)
  );

endmodule
