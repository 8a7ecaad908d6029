// Logic bench around the loop model
//
// Runs ctrl with model/loop_model.sv through lock from enable, a short data pattern, a loss
// of lock by an IF gap and by an IF step, every test-mode change, and three count-mode reads.
// It prints "ok NAME" or "FAIL NAME" for each check, then "failures = N".
`timescale 1ns / 1ps
module logic_tb;

  localparam real CARRIER = 8e6;
  localparam real DEVIATION = 300e3;
  localparam real REF_NS = 125.0;
  localparam string PATTERN = "10111000";
  // datasheet figures the checks hold the logic to
  localparam real LOCK_BY_NS = 20000;     // LOCK from enable or from the return to normal
  localparam real TRACK_AFTER_MIN_NS = 8 * REF_NS;
  localparam real TRACK_AFTER_MAX_NS = 11 * REF_NS;
  localparam real DETECT_NS = 110000;     // worst-case loss-of-lock detection at CKS 200 kHz
  localparam real COUNT_WAIT_NS = 70000;  // count ready from the mode entry or from EN
  localparam int COUNT_WINDOW = 512;

  real atest_v = 0.39;
`include "logic_loop.svh"

  int failures = 0;

  // CKS at 200 kHz, rising at 4 us and every 5 us after, while cks_free is set
  bit cks_free = 1;
  initial begin
    #4000;
    forever begin
      if (cks_free) cks = 1;
      #2500 if (cks_free) cks = 0;
      #2500;
    end
  end

  task automatic check(input string name, input bit good);
    if (good) $display("ok   %s", name);
    else begin
      $display("FAIL %s at %0t", name, $time);
      failures++;
    end
  endtask

  // ---------------------------------------------------------------- monitors
  // LOCK and TRACK edges, VCO edges, and edges of the count-mode clocks
  realtime lock_rise = -1, lock_fall = -1, track_rise = -1, track_fall = -1;
  int lock_falls = 0;
  int vco_edges = 0;
  realtime vco_last = 0;
  int count_clock_edges = 0;

  always @(posedge lock) lock_rise = $realtime;
  always @(negedge lock) begin
    lock_fall = $realtime;
    lock_falls++;
  end
  always @(posedge track) track_rise = $realtime;
  always @(negedge track) track_fall = $realtime;
  always @(posedge vco_clk) begin
    vco_edges++;
    vco_last = $realtime;
  end
  always @(posedge dut.cseq_clk or posedge dut.cvco_clk or posedge dut.shift_clk)
    count_clock_edges++;

  // ---------------------------------------------------------------- steps
  // wait for LOCK, then for TRACK to fall after it
  task automatic relock(input string name);
    realtime start;
    start = $realtime;
    fork
      begin
        wait (lock === 1'b1 && track === 1'b0);
      end
      begin
        #(LOCK_BY_NS + TRACK_AFTER_MAX_NS);
      end
    join_any
    disable fork;
    check({name, ": LOCK high"}, lock === 1'b1);
    check({name, ": TRACK low"}, track === 1'b0);
    check({name, ": TRACK falls 8 REF cycles after LOCK"},
          track_fall - lock_rise >= TRACK_AFTER_MIN_NS - 1 &&
          track_fall - lock_rise <= TRACK_AFTER_MAX_NS);
    // After a miss, EN low and high again starts the loop afresh for the checks that follow.
    if (lock !== 1'b1 || track !== 1'b0) begin
      $display("     %s: restarting from EN", name);
      en = 0;
      #2000 en = 1;
      wait (lock === 1'b1 && track === 1'b0);
    end
  endtask

  // LOCK must fall within the detection time of a loss that starts now
  task automatic loss(input string name);
    realtime loss_at;
    loss_at = $realtime;
    fork
      wait (lock === 1'b0);
      #200000;
    join_any
    disable fork;
    check({name, ": LOCK falls"}, lock === 1'b0);
    check({name, ": TRACK rises with it"}, track === 1'b1);
    check({name, ": detected within 110 us"}, $realtime - loss_at <= DETECT_NS);
    $display("     %s: LOCK fell %.1f us after it began", name, ($realtime - loss_at) / 1000);
  endtask

  // set a mode and check OPEN at once
  task automatic mode(input logic [1:0] code);
    {tm1, tm0} = code;
    #1;
    check($sformatf("mode %b: OPEN", code), open_loop === (code[1] ^ code[0]));
  endtask

  // VCO frequency from its edges over a span
  task automatic vco_frequency(output real hz);
    int first;
    realtime start;
    @(posedge vco_clk);
    first = vco_edges;
    start = vco_last;
    #60000;
    hz = (vco_edges - first) / ((vco_last - start) * 1e-9);
  endtask

  // read the 12-bit code MSB first, one bit a CKS rise
  task automatic read_code(input real cks_ns, input string name, output int code);
    code = 0;
    check({name, ": DATA low before the first shift"}, data === 1'b0);
    for (int i = 0; i < 12; i++) begin
      cks = 1;
      #(cks_ns / 2 - 5);
      code = code * 2 + (data === 1'b1);
      if (data !== 1'b0 && data !== 1'b1) code = -100000;
      #5 cks = 0;
      #(cks_ns / 2);
    end
    cks = 1;
    #(cks_ns / 2);
    check({name, ": DATA low after the twelfth bit"}, data === 1'b0);
    cks = 0;
  endtask

  task automatic count_read(input string name, input real level, input real cks_ns,
                            input bit from_enable);
    int code;
    real hz;
    real expected;
    // CKS stays low from the mode entry until the wait is over
    cks_free = 0;
    #2600 cks = 0;
    atest_v = level;
    if (from_enable) begin
      en = 0;
      #2000;
      mode(2'b10);
      #1000 en = 1;
    end else mode(2'b10);
    // the VCO settles on ATEST within a few microseconds
    #5000 vco_frequency(hz);
    #(COUNT_WAIT_NS - 65000);
    read_code(cks_ns, name, code);
    expected = hz * COUNT_WINDOW / CARRIER;
    $display("     %s: ATEST %.2f V, VCO %.4f MHz, code %0d, expected %.1f", name, level,
             hz / 1e6, code, expected);
    check({name, ": code within 1 of the VCO frequency"},
          code >= expected - 1.0 && code <= expected + 1.0);
    cks_free = 1;
  endtask

  // ---------------------------------------------------------------- sequence
  initial begin
    real step_hz;
    int bit_errors;
    int edges_then;
    string name;
    logic [1:0] codes[13];
    $timeformat(-9, 1, " ns", 10);
    en = 0;

    // lock from enable
    #1000 en = 1;
    count_clock_edges = 0;
    lock_falls = 0;
    relock("lock from enable");
    check("lock from enable: LOCK by 12 us", lock_rise > 0 && lock_rise - 1000 <= 12000);
    check("lock from enable: TRACK low by 15 us", track_fall > 0 && track_fall - 1000 <= 15000);

    // data: 10111000 at +-300 kHz, 5 us a bit, CKS 3 us into each bit
    #(21000 - $realtime);
    bit_errors = 0;
    for (int i = 0; i < PATTERN.len(); i++) begin
      if_hz = CARRIER + (PATTERN[i] == "1" ? DEVIATION : -DEVIATION);
      #4000 if (data !== (PATTERN[i] == "1")) bit_errors++;
      #1000;
    end
    if_hz = CARRIER;
    check("data: pattern on DATA", bit_errors == 0);
    $display("     data: %0d bit errors", bit_errors);

    // LOCK holds through the data and past two checks
    #(200000 - $realtime);
    check("LOCK holds through the data", lock === 1'b1 && lock_falls == 0);
    check("count-mode clocks still in normal mode", count_clock_edges == 0);

    // IF gap: REF stops
    if_hz = 0;
    loss("IF gap");
    #5000 if_hz = CARRIER;
    relock("IF gap");

    // short passes through 01 between the two normal codes
    mode(2'b01);
    #200 mode(2'b11);
    #1500 check("00 01 11: LOCK cleared", lock === 1'b0);
    check("00 01 11: TRACK high", track === 1'b1);
    relock("00 01 11");
    mode(2'b01);
    #200 mode(2'b00);
    #1500 check("11 01 00: LOCK cleared", lock === 1'b0);
    check("11 01 00: TRACK high", track === 1'b1);
    relock("11 01 00");
    check("count-mode clocks still in normal mode", count_clock_edges == 0);

    // every change of mode: 00 01 00 10 00 11 01 10 01 11 10 11 00
    codes = '{2'b00, 2'b01, 2'b00, 2'b10, 2'b00, 2'b11, 2'b01, 2'b10, 2'b01, 2'b11, 2'b10,
              2'b11, 2'b00};
    begin
      for (int i = 1; i < 13; i++) begin
        name = $sformatf("mode %b to %b", codes[i-1], codes[i]);
        mode(codes[i]);
        if (codes[i] == 2'b01 || codes[i] == 2'b10) begin
          #5000;
          check({name, ": LOCK low"}, lock === 1'b0);
          check({name, ": TRACK high"}, track === 1'b1);
          if (codes[i] == 2'b10) check({name, ": DATA low"}, data === 1'b0);
          else check({name, ": DATA is SLICE"}, data === slice);
        end else begin
          #3000 check({name, ": DATA is SLICE"}, data === slice);
          relock(name);
        end
      end
    end

    // count windows at two ATEST levels and one from enable
    count_read("count at 0.25 V, CKS 10 MHz", 0.25, 100, 0);
    mode(2'b00);
    relock("back from count");
    count_read("count at 0.90 V, CKS 1 MHz", 0.90, 1000, 0);
    count_read("count from enable at 0.60 V", 0.60, 200, 1);
    mode(2'b00);
    atest_v = 0.39;
    relock("normal after count");

    // count-mode clocks in normal mode
    edges_then = count_clock_edges;
    #50000;
    check("count-mode clocks still in normal mode", count_clock_edges == edges_then);

    // IF step above the VCO's range
    if (!$value$plusargs("step_hz=%f", step_hz)) step_hz = 20e6;
    if_hz = step_hz;
    loss("IF step");
    #5000 if_hz = CARRIER;
    relock("IF step");


    $display("failures = %0d", failures);
    $finish;
  end

endmodule
