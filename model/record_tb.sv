// Loop model record bench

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
    string edges_path;
    int edges_fd;
    int count;
    int prbs;
    int errors;
    int wave_fd;
    real track_ns;
    real step_hz;
    real step_ns;
    real stop_ns;
    real lock_ns;
    real track_fall_ns;
    bit fixed_track;
    bit stepped;
    bit [14:0] lfsr;
    int quiet;
    int after_lock;
    bit locked;
    bit counting;
    int ref_count;
    int vco_count;
    int slip;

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

    // edge counts after a step
    // They differ by at most one while the loop follows the step, and by two after a slip.
    task automatic count_slip();
        int gap;
        gap = ref_count - vco_count;
        if (gap < 0) gap = -gap;
        if (gap > slip) slip = gap;
    endtask

    always @(posedge ref_clk) if (counting) begin
        ref_count++;
        count_slip();
    end

    always @(posedge vco_clk) if (counting) begin
        vco_count++;
        count_slip();
    end

    // VCO edge times
    initial begin
        edges_fd = 0;
        if ($value$plusargs("edges=%s", edges_path)) begin
            edges_fd = $fopen(edges_path, "w");
            if (edges_fd == 0) $fatal(1, "record_tb: cannot write %s", edges_path);
        end
    end

    always @(posedge vco_clk) if (edges_fd) $fdisplay(edges_fd, "%.12e", $realtime * 1e-9);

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

    // timeline and plusargs
    // +bits=0110... or +prbs=N after the preamble; +track_ns=T drops TRACK at T rather than
    // after lock; +step_hz=F steps the IF at +step_ns=T instead of sending bits; +open with
    // +atest_v=V drives the VCO from ATEST; +stop_ns=T ends the run; +wave=FILE and
    // +edges=FILE write VCTRL, DAT and AVG every 10 ns and the VCO's rising edges.
    initial begin
        bit value;
        real t;
        lfsr = 15'h7fff;
        counting = 0;
        ref_count = 0;
        vco_count = 0;
        slip = 0;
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

        if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = DATA_NS;
        if (stepped) begin
            #(step_ns);
            if_hz = CARRIER + step_hz;
            counting = 1;
        end else begin
            #(DATA_NS);
            for (int k = 0; k < count; k++) begin
                value = prbs ? prbs_next() : (bits[k] == "1");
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
        if (stepped) $display("slip_cycles = %0d", slip);
        if (wave_fd) $fclose(wave_fd);
        if (edges_fd) $fclose(edges_fd);
        $finish;
    end
endmodule
