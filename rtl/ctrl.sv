// mast-lock control logic
//
// Clocks REF, VCO and CKS are asynchronous to each other. EN low resets everything at
// once. Every domain on REF or VCO runs on a gated clock, so that once the loop is locked
// and TRACK is low the logic clocks only a few flip-flops on CKS, and the gates' latches.
//
// Domains and their gates
//   busy     REF    acquiring, TRACK high, a test mode or a loss of lock
//   check    REF    the lock check's window of 64 REF periods
//   vcheck   VCO    VCO edges in that window (on the shared VCO gate)
//   sched    CKS    always      lock-check schedule, one check every 16 CKS rises
//   cseq     REF    count mode  count window and wait
//   cvco     VCO    count mode  VCO edge counter
//   shift    CKS    count mode  bit index of the serial code
// All REF domains sit behind one gate on REF, and both VCO domains behind one on VCO, so
// that their own gates see few edges.
//
// Each enable that comes from another domain changes only while every flip-flop it gates
// holds its state (D = Q), except the first stage of a synchroniser, so a short gated pulse
// at that change cannot corrupt state. The VCO domains are gated off whenever EN rises, so
// they need no synchronised release.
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
  // lock check every 16 CKS rises: window of 64 REF periods from REF count 2, done 4
  // periods after it. The time-out of 6 CKS periods holds for CKS up to 400 kHz.
  localparam int CHECK_EVERY = 16;
  localparam int CHECK_TIMEOUT = 6;
  localparam int WINDOW_FROM = 2;
  localparam int WINDOW_PERIODS = 64;
  localparam int DONE_AT = WINDOW_FROM + WINDOW_PERIODS + 4;
  localparam int NOMINAL = 64;
  localparam int SLIP = 4;
  // count mode in REF periods from the release of its domain
  localparam int COUNT_FROM = 4;
  localparam int COUNT_PERIODS = 512;
  localparam int READY_AT = 540;
  localparam int BITS = 12;

  logic lock_q;
  logic track_q;
  logic busy_en;
  logic arm_q;
  logic lost_q;
  logic done_q;
  logic count_pin;
  logic count_en;
  logic count_q;
  logic ref_gated;
  logic vco_gated;

  assign open_loop = tm1 ^ tm0;
  assign count_pin = tm1 & ~tm0;

  // ---------------------------------------------------------------- ref gate
  ctrl_cg ref_gate (
      .clk (ref_clk),
      .en  (busy_en || (arm_q && !done_q) || count_en),
      .gclk(ref_gated)
  );

  // ---------------------------------------------------------------- vco gate
  ctrl_cg vco_gate (
      .clk (vco_clk),
      .en  ((arm_q && !done_q) || count_q),
      .gclk(vco_gated)
  );

  // ---------------------------------------------------------------- busy domain
  logic       busy_clk;
  logic [1:0] reset_sync;
  logic       ref_rst_n;
  logic [1:0] wide_sync;
  logic [1:0] test_sync;
  logic [1:0] lost_sync;
  logic [3:0] cycle_count;

  // The enable takes the test mode from the pins, so that a short pass through 01 still
  // clears LOCK.
  assign busy_en = !lock_q || track_q || lost_q || open_loop || test_sync != 2'b00;

  ctrl_cg busy_gate (
      .clk (ref_gated),
      .en  (busy_en),
      .gclk(busy_clk)
  );

  // release EN low on REF, on a gate that closes once released
  logic reset_clk;

  ctrl_cg reset_gate (
      .clk (busy_clk),
      .en  (!ref_rst_n),
      .gclk(reset_clk)
  );

  always_ff @(posedge reset_clk or negedge en) begin
    if (!en) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign ref_rst_n = reset_sync[1];

  // bring WIDE in
  always_ff @(posedge busy_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) wide_sync <= 2'b11;
    else wide_sync <= {wide_sync[0], wide};
  end

  // bring the test mode and a loss of lock in, on a gate open only around such an event
  logic event_clk;

  ctrl_cg event_gate (
      .clk (busy_clk),
      .en  (open_loop || lost_q || test_sync != 2'b00 || lost_sync != 2'b00),
      .gclk(event_clk)
  );

  always_ff @(posedge event_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      test_sync <= 2'b00;
      lost_sync <= 2'b00;
    end else begin
      test_sync <= {test_sync[0], open_loop};
      lost_sync <= {lost_sync[0], lost_q};
    end
  end

  // count quiet REF cycles up to lock, then hold TRACK a few cycles past it
  // One counter serves both. A test mode or a loss of lock clears LOCK, so it is earned
  // again before TRACK falls.
  always_ff @(posedge busy_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      cycle_count <= '0;
      lock_q <= 1'b0;
      track_q <= 1'b1;
    end else if (test_sync[1] || lost_sync[1]) begin
      cycle_count <= '0;
      lock_q <= 1'b0;
      track_q <= 1'b1;
    end else if (!lock_q) begin
      if (wide_sync[1]) cycle_count <= '0;
      else if (cycle_count == LOCK_CYCLES - 1) begin
        cycle_count <= '0;
        lock_q <= 1'b1;
      end else cycle_count <= cycle_count + 4'd1;
    end else if (track_q) begin
      if (cycle_count == TRACK_CYCLES - 1) track_q <= 1'b0;
      else cycle_count <= cycle_count + 4'd1;
    end
  end

  // ---------------------------------------------------------------- sched domain
  logic [1:0] cks_reset_sync;
  logic       cks_rst_n;
  logic [1:0] lock_sync;
  logic [1:0] done_sync;
  logic [$clog2(CHECK_EVERY)-1:0] schedule;
  logic       checking;
  logic [8:0] vco_check_count;

  // release EN low on CKS
  always_ff @(posedge cks or negedge en) begin
    if (!en) cks_reset_sync <= 2'b00;
    else cks_reset_sync <= {cks_reset_sync[0], 1'b1};
  end
  assign cks_rst_n = cks_reset_sync[1];

  always_ff @(posedge cks or negedge cks_rst_n) begin
    if (!cks_rst_n) begin
      lock_sync <= '0;
      done_sync <= '0;
    end else begin
      lock_sync <= {lock_sync[0], lock_q};
      done_sync <= {done_sync[0], done_q};
    end
  end

  assign checking = lock_sync[1] && !lost_q;

  // one check every 16 CKS rises, the first as LOCK is seen high
  // The VCO count is read once the REF side is done; a REF side that is not done by the
  // time-out has lost REF.
  always_ff @(posedge cks or negedge cks_rst_n) begin
    if (!cks_rst_n) begin
      schedule <= '0;
      arm_q <= 1'b0;
      lost_q <= 1'b0;
    end else if (!checking) begin
      schedule <= '0;
      arm_q <= 1'b0;
      if (!lock_sync[1]) lost_q <= 1'b0;
    end else begin
      schedule <= schedule + 1'b1;
      if (schedule == 0) arm_q <= 1'b1;
      else if (arm_q && done_sync[1]) begin
        arm_q <= 1'b0;
        if (vco_check_count <= NOMINAL - SLIP || vco_check_count >= NOMINAL + SLIP)
          lost_q <= 1'b1;
      end else if (arm_q && schedule == CHECK_TIMEOUT) begin
        arm_q <= 1'b0;
        lost_q <= 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------- check domain
  logic       check_clk;
  logic [1:0] arm_sync;
  logic [6:0] check_time;
  logic       window_q;

  ctrl_cg check_gate (
      .clk (ref_gated),
      .en  (arm_q && !done_q),
      .gclk(check_clk)
  );

  // release on arming
  always_ff @(posedge check_clk or negedge arm_q) begin
    if (!arm_q) arm_sync <= 2'b00;
    else arm_sync <= {arm_sync[0], 1'b1};
  end

  // window of 64 REF periods, then done once the VCO side has seen it close
  ctrl_count #(
      .W(7)
  ) check_timer (
      .clk  (check_clk),
      .en   (1'b1),
      .rst_n(arm_sync[1]),
      .q    (check_time)
  );

  always_ff @(posedge check_clk or negedge arm_sync[1]) begin
    if (!arm_sync[1]) begin
      window_q <= 1'b0;
      done_q <= 1'b0;
    end else begin
      window_q <= check_time >= WINDOW_FROM && check_time < WINDOW_FROM + WINDOW_PERIODS;
      done_q <= check_time == DONE_AT;
    end
  end

  // ---------------------------------------------------------------- vcheck domain
  logic [1:0] check_window_sync;

  // count VCO edges in the window; cleared between checks
  // Nine bits hold the count of a 20 MHz VCO against a REF down to 2.5 MHz; a slower REF
  // leaves the check undone by its time-out. The flip-flops sit on the shared VCO gate, which
  // is open in count mode as well, while they are held cleared.
  always_ff @(posedge vco_gated or negedge arm_q) begin
    if (!arm_q) check_window_sync <= '0;
    else check_window_sync <= {check_window_sync[0], window_q};
  end

  ctrl_count #(
      .W(9)
  ) vco_check_counter (
      .clk  (vco_gated),
      .en   (check_window_sync[1]),
      .rst_n(arm_q),
      .q    (vco_check_count)
  );

  // ---------------------------------------------------------------- cseq domain
  logic       cseq_clk;
  logic [1:0] count_sync;
  logic [9:0] count_time;
  logic       count_window;
  logic       ready_q;

  // on while the pins ask for count mode, and until the domain has seen them leave it
  assign count_en = count_pin || count_sync != 2'b00;

  ctrl_cg cseq_gate (
      .clk (ref_gated),
      .en  (count_en),
      .gclk(cseq_clk)
  );

  // bring the mode in
  always_ff @(posedge cseq_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) count_sync <= 2'b00;
    else count_sync <= {count_sync[0], count_pin};
  end
  assign count_q = count_sync[1];

  // one window of 512 REF periods per entry, then the wait for the VCO side to settle
  always_ff @(posedge cseq_clk or negedge count_q) begin
    if (!count_q) begin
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
      .clk (vco_gated),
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
  assign lock = lock_q & ~lost_q;
  assign track = track_q | lost_q;
  assign data = count_q ? count_bit : slice;

endmodule
