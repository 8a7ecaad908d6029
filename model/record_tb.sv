// Loop model record bench
//
// Drives loop_model on the acceptance timeline: EN at 1 us, 8 MHz IF to the first bit, then
// the bits at +-300 kHz, 5 us a bit, CKS rising 3.0 us into each bit. A one is the upper tone.
//
// Plusargs:
//   +bits=0110...      the bits after the preamble (default the acceptance pattern 10111000)
//   +prbs=N            N bits of PRBS-15 instead
//   +track_ns=T        TRACK falls at T ns; without it, 8 REF cycles after lock as the logic
//                      does (16 REF cycles in a row without WIDE)
//   +wave=FILE         VCTRL, DAT and AVG every 10 ns, with a vector-name header
//   +step_hz=F         no bits: the IF steps by F from the carrier at the first bit's start
//   +atest_v=V +open   loop open, VCTRL from ATEST
//   +stop_ns=T         end of the run (default the end of the bits)
// It prints the figures as "name = value" lines.

`timescale 1ns / 1ps

module record_tb;
    localparam real CARRIER = 8e6;
    localparam real DEVIATION = 300e3;
    localparam real ENABLE_NS = 1000;
    localparam real DATA_NS = 21000;
    localparam real BIT_NS = 5000;
    localparam real CKS_DELAY_NS = 3000;
    localparam real SAMPLE_NS = 10;

    logic en = 0;
    logic open_loop = 0;
    logic track = 1;
    logic cks = 0;
    real if_hz = CARRIER;
    real atest_v = 0.6;
    logic ref_clk, vco_clk, wide, slice;
    real vctrl_v, dat_v, avg_v;

    loop_model dut (.*);

    string bits;
    string wave_path;
    int count;
    int prbs;
    int errors;
    int wave_fd;
    real track_ns;
    real step_hz;
    real stop_ns;
    real lock_ns;
    real track_fall_ns;
    bit fixed_track;
    bit stepped;
    bit [14:0] lfsr;
    int quiet;
    int after_lock;
    bit locked;

    // PRBS-15, x^15 + x^14 + 1
    function automatic bit prbs_next();
        bit out;
        out = lfsr[14] ^ lfsr[13];
        lfsr = {lfsr[13:0], out};
        return out;
    endfunction

    // lock as the logic finds it
    always @(posedge ref_clk) begin
        if (!en) begin
            quiet = 0;
            locked = 0;
        end else if (!locked) begin
            quiet = wide ? 0 : quiet + 1;
            if (quiet >= 16) begin
                locked = 1;
                lock_ns = $realtime;
                after_lock = 0;
            end
        end else if (!fixed_track && track) begin
            after_lock++;
            if (after_lock >= 8) begin
                track = 0;
                track_fall_ns = $realtime;
            end
        end
    end

    // slicer clock, 200 kHz, rising 3 us into each bit
    initial begin
        #(DATA_NS + CKS_DELAY_NS - 4 * BIT_NS);
        forever begin
            cks = 1;
            #(BIT_NS / 2);
            cks = 0;
            #(BIT_NS / 2);
        end
    end

    // waveform table
    initial begin
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave_fd = $fopen(wave_path, "w");
            if (wave_fd == 0) $fatal(1, "record_tb: cannot write %s", wave_path);
            $fdisplay(wave_fd, "time v(vctrl) v(dat) v(avg) v(fb) v(cks)");
            forever begin
                $fdisplay(wave_fd, "%.6e %.9e %.9e %.9e %0d %0d", $realtime * 1e-9, vctrl_v, dat_v,
                          avg_v, vco_clk, cks);
                #(SAMPLE_NS);
            end
        end
    end

    initial begin
        bit value;
        bit expected [$];
        real t;
        lfsr = 15'h7fff;
        errors = 0;
        lock_ns = -1;
        track_fall_ns = -1;
        quiet = 0;
        locked = 0;
        if (!$value$plusargs("bits=%s", bits)) bits = "10111000";
        if ($value$plusargs("prbs=%d", prbs)) begin
            bits = "";
            count = prbs;
        end else begin
            prbs = 0;
            count = bits.len();
        end
        fixed_track = $value$plusargs("track_ns=%f", track_ns);
        stepped = $value$plusargs("step_hz=%f", step_hz);
        if ($value$plusargs("atest_v=%f", atest_v)) ;
        if ($test$plusargs("open")) open_loop = 1;
        if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = DATA_NS + count * BIT_NS;

        fork
            begin
                #(ENABLE_NS);
                en = 1;
            end
            if (fixed_track) begin
                #(track_ns);
                track = 0;
                track_fall_ns = $realtime;
            end
        join_none

        #(DATA_NS);
        if (stepped) begin
            if_hz = CARRIER + step_hz;
        end else begin
            for (int k = 0; k < count; k++) begin
                value = prbs ? prbs_next() : (bits[k] == "1");
                expected.push_back(value);
                if_hz = value ? CARRIER + DEVIATION : CARRIER - DEVIATION;
                #(CKS_DELAY_NS + 1);
                // the decision made at this bit's clock rise
                if (slice !== value) errors++;
                #(BIT_NS - CKS_DELAY_NS - 1);
            end
        end
        t = $realtime;
        if (stop_ns > t) #(stop_ns - t);

        $display("bits = %0d", stepped ? 0 : count);
        $display("bit_errors = %0d", errors);
        if (lock_ns >= 0) $display("lock_us = %.6g", (lock_ns - ENABLE_NS) / 1000);
        if (track_fall_ns >= 0) $display("track_us = %.6g", (track_fall_ns - ENABLE_NS) / 1000);
        $display("vctrl_end_v = %.6g", vctrl_v);
        if (wave_fd) $fclose(wave_fd);
        $finish;
    end
endmodule
