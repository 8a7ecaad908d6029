// mast-lock control logic
//
// Clocks REF, VCO and CKS are asynchronous to each other. EN low resets everything at
// once; each domain releases on its own clock. Every domain but the VCO prescaler runs on
// a gated clock, so that once the loop is locked the logic draws little more than the
// prescaler.
//
// Domains and their gates
//   vco      VCO, always on      reset release, prescaler
//   slow     VCO/8, always on    mode, lock-check schedule, count-mode flag
//   busy     REF, on while acquiring, while TRACK is high, in a test mode or on a loss of lock
//            (its enable takes the test mode from the pins, so a short pass through 01 still
//            clears LOCK)
//   check    REF, on for the lock check, 14 slow ticks in every 64
//   cseq     REF, count mode     count window and wait
//   cvco     VCO, count mode     VCO edge counter
//   shift    CKS, count mode     bit index of the serial code
//
// Each enable that comes from another domain changes only while every flip-flop it gates
// holds its state (D = Q), except the first stage of a synchroniser, so a short gated pulse
// at that change cannot corrupt state.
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
  // lock check in slow ticks of 8 VCO periods: window of 64 VCO periods, read, then idle
  localparam int CHECK_PERIOD = 64;
  localparam int WINDOW_FROM = 2;
  localparam int WINDOW_TO = 10;
  localparam int READ_AT = 13;
  localparam int ARM_TO = 14;
  localparam int NOMINAL = 64;
  localparam int SLIP = 4;
  // count mode in REF periods from the release of its domain
  localparam int COUNT_FROM = 4;
  localparam int COUNT_PERIODS = 512;
  localparam int READY_AT = 540;
  localparam int BITS = 12;

  logic lock_q;
  logic track_q;

  // ---------------------------------------------------------------- vco domain
  logic [1:0] vsync;
  logic       vrst_n;
  logic [2:0] prescale;
  logic       slow_clk;

  // release EN low on VCO
  always_ff @(posedge vco_clk or negedge en) begin
    if (!en) vsync <= 2'b00;
    else vsync <= {vsync[0], 1'b1};
  end
  assign vrst_n = vsync[1];

  // divide by 8 for the slow domain
  always_ff @(posedge vco_clk or negedge vrst_n) begin
    if (!vrst_n) prescale <= '0;
    else prescale <= prescale + 3'd1;
  end

  ctrl_cg slow_gate (
      .clk (vco_clk),
      .en  (prescale == 3'd7),
      .gclk(slow_clk)
  );

  // ---------------------------------------------------------------- slow domain
  logic [1:0] tm1_sync;
  logic [1:0] tm0_sync;
  logic [1:0] lock_sync;
  logic       test_q;
  logic       count_q;
  logic [5:0] schedule;
  logic       arm_q;
  logic       window_q;
  logic       lost_q;
  logic       checking;
  logic [6:0] ref_count;

  assign checking = lock_sync[1] && !test_q && !lost_q;

  // bring the mode pins and LOCK in
  always_ff @(posedge slow_clk or negedge vrst_n) begin
    if (!vrst_n) begin
      tm1_sync <= '0;
      tm0_sync <= '0;
      lock_sync <= '0;
      test_q <= 1'b0;
      count_q <= 1'b0;
    end else begin
      tm1_sync <= {tm1_sync[0], tm1};
      tm0_sync <= {tm0_sync[0], tm0};
      lock_sync <= {lock_sync[0], lock_q};
      test_q <= tm1_sync[1] ^ tm0_sync[1];
      count_q <= tm1_sync[1] & ~tm0_sync[1];
    end
  end

  // lock check, the first window from the rise of LOCK
  // REF edges are counted over a window of 64 VCO periods; a count 4 or more away from 64
  // is a loss of lock, and so is a REF that has stopped, which leaves the count at 0.
  always_ff @(posedge slow_clk or negedge vrst_n) begin
    if (!vrst_n) begin
      schedule <= '0;
      arm_q <= 1'b0;
      window_q <= 1'b0;
    end else if (!checking) begin
      schedule <= '0;
      arm_q <= 1'b0;
      window_q <= 1'b0;
    end else begin
      schedule <= schedule + 6'd1;
      arm_q <= schedule < ARM_TO;
      window_q <= schedule >= WINDOW_FROM && schedule < WINDOW_TO;
    end
  end

  // hold the loss until the busy domain has cleared LOCK
  always_ff @(posedge slow_clk or negedge vrst_n) begin
    if (!vrst_n) lost_q <= 1'b0;
    else if (!lock_sync[1]) lost_q <= 1'b0;
    else if (checking && schedule == READ_AT &&
             (ref_count <= NOMINAL - SLIP || ref_count >= NOMINAL + SLIP))
      lost_q <= 1'b1;
  end

  // ---------------------------------------------------------------- check domain
  logic       check_clk;
  logic [1:0] window_sync;

  ctrl_cg check_gate (
      .clk (ref_clk),
      .en  (arm_q),
      .gclk(check_clk)
  );

  // count REF edges in the window; cleared between checks
  always_ff @(posedge check_clk or negedge arm_q) begin
    if (!arm_q) begin
      window_sync <= '0;
      ref_count <= '0;
    end else begin
      window_sync <= {window_sync[0], window_q};
      if (window_sync[1] && ref_count != 7'h7f) ref_count <= ref_count + 7'd1;
    end
  end

  // ---------------------------------------------------------------- busy domain
  logic       busy_clk;
  logic [1:0] reset_sync;
  logic       ref_rst_n;
  logic [1:0] wide_sync;
  logic [1:0] test_sync;
  logic [1:0] lost_sync;
  logic [4:0] quiet_count;
  logic [3:0] track_count;

  ctrl_cg busy_gate (
      .clk (ref_clk),
      .en  (!lock_q || track_q || lost_q || open_loop || test_sync != 2'b00),
      .gclk(busy_clk)
  );

  // release EN low on REF
  always_ff @(posedge busy_clk or negedge en) begin
    if (!en) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign ref_rst_n = reset_sync[1];

  // bring WIDE, the test mode and a loss of lock in
  always_ff @(posedge busy_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      wide_sync <= 2'b11;
      test_sync <= 2'b00;
      lost_sync <= 2'b00;
    end else begin
      wide_sync <= {wide_sync[0], wide};
      test_sync <= {test_sync[0], open_loop};
      lost_sync <= {lost_sync[0], lost_q};
    end
  end

  // count quiet REF cycles up to lock, then hold TRACK a few cycles past it
  // A test mode or a loss of lock clears LOCK, so it is earned again before TRACK falls.
  always_ff @(posedge busy_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      quiet_count <= '0;
      lock_q <= 1'b0;
      track_count <= '0;
      track_q <= 1'b1;
    end else if (test_sync[1] || lost_sync[1]) begin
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

  // ---------------------------------------------------------------- cseq domain
  logic       cseq_clk;
  logic [1:0] count_sync;
  logic       count_rst_n;
  logic [9:0] count_time;
  logic       count_window;
  logic       ready_q;

  ctrl_cg cseq_gate (
      .clk (ref_clk),
      .en  (count_q),
      .gclk(cseq_clk)
  );

  // release on entry to count mode
  always_ff @(posedge cseq_clk or negedge count_q) begin
    if (!count_q) count_sync <= 2'b00;
    else count_sync <= {count_sync[0], 1'b1};
  end
  assign count_rst_n = count_sync[1];

  // one window of 512 REF periods, then the wait for the VCO side to settle
  always_ff @(posedge cseq_clk or negedge count_rst_n) begin
    if (!count_rst_n) begin
      count_time <= '0;
      count_window <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      if (count_time != READY_AT) count_time <= count_time + 10'd1;
      count_window <= count_time >= COUNT_FROM && count_time < COUNT_FROM + COUNT_PERIODS;
      ready_q <= count_time == READY_AT;
    end
  end

  // ---------------------------------------------------------------- cvco domain
  logic            cvco_clk;
  logic [1:0]      count_window_sync;
  logic [BITS-1:0] vco_count;

  ctrl_cg cvco_gate (
      .clk (vco_clk),
      .en  (count_q),
      .gclk(cvco_clk)
  );

  // count VCO rising edges in the window; held until the mode is left
  always_ff @(posedge cvco_clk or negedge count_q) begin
    if (!count_q) begin
      count_window_sync <= '0;
      vco_count <= '0;
    end else begin
      count_window_sync <= {count_window_sync[0], count_window};
      if (count_window_sync[1] && vco_count != '1) vco_count <= vco_count + 1'b1;
    end
  end

  // ---------------------------------------------------------------- shift domain
  logic       shift_clk;
  logic [3:0] bit_index;
  logic       count_bit;

  ctrl_cg shift_gate (
      .clk (cks),
      .en  (count_q),
      .gclk(shift_clk)
  );

  // one bit a CKS rise once the count is ready, MSB first
  always_ff @(posedge shift_clk or negedge ready_q) begin
    if (!ready_q) bit_index <= '0;
    else if (bit_index != BITS + 1) bit_index <= bit_index + 4'd1;
  end

  // DATA is low before the first shift edge and after the twelfth.
  always_comb begin
    count_bit = 1'b0;
    for (int i = 1; i <= BITS; i++) if (bit_index == i) count_bit = vco_count[BITS-i];
  end

  // ---------------------------------------------------------------- pins
  assign open_loop = tm1 ^ tm0;
  assign lock = lock_q & ~lost_q;
  assign track = track_q | lost_q;
  assign data = count_q ? count_bit : slice;

endmodule
