// mast-lock gated ripple-carry counter
// A binary up-counter in which each bit gets a clock edge only when it toggles: the gate
// in front of bit i+1 opens while bit i is high. Every bit still changes on an edge of clk.
module ctrl_count #(
    parameter int W = 7
) (
    input  logic         clk,
    input  logic         en,
    input  logic         rst_n,
    output logic [W-1:0] q
);

  logic [W-1:0] stage_clk;

  ctrl_cg count_gate (
      .clk (clk),
      .en  (en),
      .gclk(stage_clk[0])
  );

  for (genvar i = 0; i < W; i++) begin : stage
    always_ff @(posedge stage_clk[i] or negedge rst_n) begin
      if (!rst_n) q[i] <= 1'b0;
      else q[i] <= ~q[i];
    end

    if (i < W - 1) begin : carry
      ctrl_cg carry_gate (
          .clk (stage_clk[i]),
          .en  (q[i]),
          .gclk(stage_clk[i+1])
      );
    end
  end

endmodule
