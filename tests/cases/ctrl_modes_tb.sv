// ctrl mode-change testbench
`timescale 1ns / 1ps
module ctrl_modes_tb;

  // EN starts unknown so that driving it low is an edge, as on the pin
  logic en;
  logic tm1 = 0, tm0 = 0, ref_clk = 0, vco_clk = 0, wide = 0, cks = 0, slice = 0;
  logic open_loop, lock, track, data;
  int failures = 0;

  ctrl dut (.*);

  always #62.5 ref_clk = ~ref_clk;
  always #62.5 vco_clk = ~vco_clk;

  task automatic check(input string name, input logic value, input logic expected);
    if (value !== expected) begin
      $display("FAIL %s: %b, expected %b at %0t", name, value, expected, $time);
      failures++;
    end else $display("ok   %s at %0t", name, $time);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    // reset
    en = 0;
    #300;
    check("LOCK low in reset", lock, 1'b0);
    check("TRACK high in reset", track, 1'b1);
    check("DATA known in reset", ^data === 1'bx ? 1'b0 : 1'b1, 1'b1);

    // lock and release TRACK
    en = 1;
    cycles(2 + 16 + 2);
    check("LOCK high after 16 quiet cycles", lock, 1'b1);
    check("TRACK still high", track, 1'b1);
    cycles(8);
    check("TRACK low 8 cycles after LOCK", track, 1'b0);

    // pass through 01 on the way from 00 to 11
    tm0 = 1;
    #200;
    tm1 = 1;
    #1;
    check("OPEN low in mode 11", open_loop, 1'b0);
    cycles(4);
    check("LOCK cleared by the test mode", lock, 1'b0);
    check("TRACK re-armed by the test mode", track, 1'b1);
    cycles(2 + 16 + 2);
    check("LOCK earned again", lock, 1'b1);
    cycles(8);
    check("TRACK low again", track, 1'b0);

    // WIDE holds LOCK off
    en = 0;
    #10;
    check("LOCK low on EN low", lock, 1'b0);
    wide = 1;
    en = 1;
    cycles(40);
    check("LOCK low while WIDE", lock, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
