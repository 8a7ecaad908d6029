// mast-lock control logic
module ctrl (
    input  logic en,
    input  logic tm1,
    input  logic tm0,
    input  logic ref_clk,
    input  logic vco_clk,
    input  logic wide,
    input  logic cks,
    input  logic slice,
    output logic open_loop,
    output logic lock,
    output logic track,
    output logic data
);

  localparam int LOCK_CYCLES = 16;
  localparam int TRACK_CYCLES = 8;

  logic [1:0] reset_sync;
  logic       ref_rst_n;
  logic [1:0] wide_sync;
  logic [1:0] test_sync;
  logic [4:0] quiet_count;
  logic [3:0] track_count;
  logic       lock_q;
  logic       track_q;

  // release EN low on REF
  always_ff @(posedge ref_clk or negedge en) begin
    if (!en) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign ref_rst_n = reset_sync[1];

  // bring WIDE into the REF domain
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) wide_sync <= 2'b11;
    else wide_sync <= {wide_sync[0], wide};
  end

  // bring the test mode into the REF domain
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], open_loop};
  end

  // count quiet REF cycles up to lock, then hold TRACK a few cycles past it
  // A test mode clears LOCK, so on the return to normal it is earned again before TRACK falls.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      quiet_count <= '0;
      lock_q <= 1'b0;
      track_count <= '0;
      track_q <= 1'b1;
    end else if (test_sync[1]) begin
      quiet_count <= '0;
      lock_q <= 1'b0;
      track_count <= '0;
      track_q <= 1'b1;
    end else if (!lock_q) begin
      if (wide_sync[1]) quiet_count <= '0;
      else if (quiet_count == LOCK_CYCLES - 1) lock_q <= 1'b1;
      else quiet_count <= quiet_count + 5'd1;
    end else if (track_q) begin
      if (track_count == TRACK_CYCLES - 1) track_q <= 1'b0;
      else track_count <= track_count + 4'd1;
    end
  end

  // decode the test mode
  assign open_loop = tm1 ^ tm0;
  assign lock = lock_q;
  assign track = track_q;
  assign data = slice;

endmodule
