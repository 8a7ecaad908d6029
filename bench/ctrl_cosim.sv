// ctrl wrapped for d_cosim
`timescale 1ns / 1ps
module ctrl_cosim (
    input  logic [7:0] pins_in,
    output logic [3:0] pins_out
);

  ctrl dut (
      .en(pins_in[0]),
      .tm1(pins_in[1]),
      .tm0(pins_in[2]),
      .ref_clk(pins_in[3]),
      .vco_clk(pins_in[4]),
      .wide(pins_in[5]),
      .cks(pins_in[6]),
      .slice(pins_in[7]),
      .open_loop(pins_out[0]),
      .lock(pins_out[1]),
      .track(pins_out[2]),
      .data(pins_out[3])
  );

  // Activity for the power estimate; the file lands in the run folder.
  initial begin
    $dumpfile("ctrl.vcd");
    $dumpvars(0, dut);
  end

endmodule
