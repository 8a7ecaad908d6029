// Loop model and ctrl, wired as in the core
//
// Included inside a bench module that declares CARRIER and atest_v first.

  // EN starts unknown so that driving it low is an edge, as on the pin
  logic en;
  logic tm1 = 0, tm0 = 0, cks = 0;
  real if_hz = CARRIER;
  logic ref_clk, vco_clk, wide, slice;
  logic open_loop, lock, track, data;
  real vctrl_v, dat_v, avg_v;

  loop_model model (
      .en(en),
      .open_loop(open_loop),
      .track(track),
      .cks(cks),
      .if_hz(if_hz),
      .atest_v(atest_v),
      .ref_clk(ref_clk),
      .vco_clk(vco_clk),
      .wide(wide),
      .slice(slice),
      .vctrl_v(vctrl_v),
      .dat_v(dat_v),
      .avg_v(avg_v)
  );

  ctrl dut (.*);
