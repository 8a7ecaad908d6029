// mast-lock loop model

`timescale 1ns / 1ps

module loop_model (
    input  logic en,         // EN pin: low holds INN at VREF and VOTA at VSS, VCO stopped
    input  logic open_loop,  // OPEN from ctrl: VCTRL follows ATEST instead of VOTA
    input  logic track,      // TRACK from ctrl: AVG follows DAT fast while high, holds while low
    input  logic cks,        // slicer clock (CKS pin)
    input  real  if_hz,      // instantaneous IF frequency in Hz; 0 means no IF, so REF stops
    input  real  atest_v,    // ATEST pin level in V
    output logic ref_clk,    // limiter output REF
    output logic vco_clk,    // VCO output FB
    output logic wide,       // PFD WIDE
    output logic slice,      // slicer decision SLICE
    output real  vctrl_v,    // VCTRL
    output real  dat_v,      // DAT
    output real  avg_v       // AVG
);

    localparam int MAX_POINTS = 64;
    localparam real PI = 3.14159265358979;
    // Edges due within this time of an event fire at it; the time step is 1 ps.
    localparam real EDGE_TOL = 0.6e-12;
    // The hold's time constant is quoted at the 200 kHz slicer clock; it shares once a clock.
    localparam real CKS_PERIOD = 5e-6;

    // ------------------------------------------------------------------
    // parameters
    // ------------------------------------------------------------------
    real vdd;          // supply
    real vref;         // OTA reference, VCTRL with no phase error
    real kf;           // PFD and pair gain, V/rad
    real tau1;         // R1 C
    real tau2;         // R2 C
    real leak;         // integrator leak, 1 / OTA gain
    real vota_min;     // OTA output range
    real vota_max;
    real wide_t;       // pulse length that sets WIDE
    real dat_tau;      // data low-pass while AVG holds
    real dat_track_tau;  // data low-pass with AVG's capacitor on DAT while TRACK is high
    real track_tau;    // AVG while TRACK is high
    real hold_tau;     // AVG while TRACK is low
    real walk;         // AVG step a slicer clock while held
    real inject;       // AVG step when TRACK falls
    real offset;       // slicer input offset, DAT side
    real tab_v [MAX_POINTS];  // VCO tuning curve, VCTRL
    real tab_f [MAX_POINTS];  // VCO tuning curve, frequency
    real tab_m [MAX_POINTS];  // its slopes at the points
    int  tab_n;

    // An unknown logic input counts as low.
    wire en_on = en === 1'b1;
    wire open_on = open_loop === 1'b1;
    wire track_on = track === 1'b1;
    wire cks_on = cks === 1'b1;

    // ------------------------------------------------------------------
    // state
    // ------------------------------------------------------------------
    real t_last;       // time of the last event, s
    real z;            // integrator state, VOTA - VREF without the proportional step
    real u;            // pair drive: +2 pi Kf while UP, -2 pi Kf while DN
    real vctrl;        // VCTRL at t_last
    real vctrl_rate;   // dVCTRL/dt after t_last
    real dat;
    real avg;
    real ref_ph;       // REF phase in cycles; rising at 0, falling at 0.5
    real vco_ph;       // VCO phase in cycles; rising at 0, falling at 0.5
    real vco_f;        // VCO frequency at t_last
    real vco_fdot;     // its rate of change after t_last
    logic up, dn;
    real pulse_start;
    // inputs as they were since t_last
    logic en_q, open_q, track_q, cks_q;
    real if_q;
    real atest_q;
    int seq;
    int wake;

    // ------------------------------------------------------------------
    // parameter file
    // ------------------------------------------------------------------
    task automatic defaults();
        vdd = 1.2;
        vref = 0.6;
        kf = 97.3e-3;
        // tau1 and tau2 from fn 298 kHz and zeta 1.03 with Kf and Kv
        tau1 = 2.60e-6;
        tau2 = 1.10e-6;
        leak = 1.0e-3;
        vota_min = 0.15;
        vota_max = 1.05;
        wide_t = 8e-9;
        dat_tau = 0.3e-6;
        dat_track_tau = 0.66e-6;
        track_tau = 0.5e-6;
        hold_tau = 612e-6;
        walk = -33.9e-6;
        inject = 0.0;
        offset = 0.0;
        // 4.17 MHz at 0.15 V, 8 MHz at 0.39 V with 14.9 MHz/V, 17.49 MHz at 1.05 V
        tab_n = 5;
        tab_v[0] = 0.15;  tab_f[0] = 4.17e6;
        tab_v[1] = 0.34;  tab_f[1] = 7.255e6;
        tab_v[2] = 0.39;  tab_f[2] = 8.0e6;
        tab_v[3] = 0.44;  tab_f[3] = 8.745e6;
        tab_v[4] = 1.05;  tab_f[4] = 17.49e6;
    endtask

    function automatic string strip(input string line);
        int cut;
        int first;
        int last;
        cut = line.len();
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") begin
                cut = i;
                break;
            end
        first = 0;
        while (first < cut && (line[first] == " " || line[first] == "\t")) first++;
        last = cut - 1;
        while (last >= first && (line[last] == " " || line[last] == "\t" || line[last] == "\n"
                                 || line[last] == "\r")) last--;
        if (last < first) return "";
        return line.substr(first, last);
    endfunction

    // one scalar parameter by name; 0 for an unknown name
    function automatic bit set_scalar(input string name, input real value);
        if (name == "vdd_v") vdd = value;
        else if (name == "vref_v") vref = value;
        else if (name == "kf_v_per_rad") kf = value;
        else if (name == "tau1_s") tau1 = value;
        else if (name == "tau2_s") tau2 = value;
        else if (name == "leak") leak = value;
        else if (name == "vota_min_v") vota_min = value;
        else if (name == "vota_max_v") vota_max = value;
        else if (name == "wide_s") wide_t = value;
        else if (name == "dat_tau_s") dat_tau = value;
        else if (name == "dat_track_tau_s") dat_track_tau = value;
        else if (name == "track_tau_s") track_tau = value;
        else if (name == "hold_tau_s") hold_tau = value;
        else if (name == "walk_v_per_clock") walk = value;
        else if (name == "track_inject_v") inject = value;
        else if (name == "slicer_offset_v") offset = value;
        else return 0;
        return 1;
    endfunction

    task automatic read_params(input string path);
        int fd;
        int count;
        int number;
        int index;
        string line;
        string body;
        string name;
        string rest;
        real value;
        string seen [$];
        bit found;
        bit point_v [MAX_POINTS];
        bit point_f [MAX_POINTS];
        string required [$];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "loop_model: cannot open parameter file %s", path);
        for (int i = 0; i < MAX_POINTS; i++) begin
            point_v[i] = 0;
            point_f[i] = 0;
        end
        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;
            body = strip(line);
            if (body.len() == 0) continue;
            name = "";
            rest = "";
            count = $sscanf(body, "%s %f %s", name, value, rest);
            if (count != 2)
                $fatal(1, "loop_model: %s line %0d is not one name and one number: %s", path, number, body);
            foreach (seen[i])
                if (seen[i] == name) $fatal(1, "loop_model: %s line %0d repeats %s", path, number, name);
            seen.push_back(name);
            if ($sscanf(name, "vco_v_%d", index) == 1 && name == $sformatf("vco_v_%0d", index)) begin
                if (index < 0 || index >= MAX_POINTS) $fatal(1, "loop_model: %s is out of range", name);
                tab_v[index] = value;
                point_v[index] = 1;
            end else if ($sscanf(name, "vco_hz_%d", index) == 1 && name == $sformatf("vco_hz_%0d", index)) begin
                if (index < 0 || index >= MAX_POINTS) $fatal(1, "loop_model: %s is out of range", name);
                tab_f[index] = value;
                point_f[index] = 1;
            end else if (!set_scalar(name, value))
                $fatal(1, "loop_model: %s line %0d has an unknown name %s", path, number, name);
        end
        $fclose(fd);

        // every scalar and a whole tuning table
        required = '{"vdd_v", "vref_v", "kf_v_per_rad", "tau1_s", "tau2_s", "leak", "vota_min_v",
                     "vota_max_v", "wide_s", "dat_tau_s", "dat_track_tau_s", "track_tau_s", "hold_tau_s",
                     "walk_v_per_clock", "track_inject_v", "slicer_offset_v"};
        foreach (required[i]) begin
            found = 0;
            foreach (seen[j]) if (seen[j] == required[i]) found = 1;
            if (!found) $fatal(1, "loop_model: %s lacks %s", path, required[i]);
        end
        tab_n = 0;
        while (tab_n < MAX_POINTS && point_v[tab_n] && point_f[tab_n]) tab_n++;
        for (int i = tab_n; i < MAX_POINTS; i++)
            if (point_v[i] || point_f[i])
                $fatal(1, "loop_model: %s has VCO point %0d without both its level and frequency, or after a gap", path, i);
    endtask

    task automatic check_params();
        if (tab_n < 2) $fatal(1, "loop_model: the VCO table needs at least two points");
        for (int i = 1; i < tab_n; i++)
            if (tab_v[i] <= tab_v[i - 1] || tab_f[i] <= tab_f[i - 1])
                $fatal(1, "loop_model: the VCO table must rise in level and frequency at point %0d", i);
        if (tab_f[0] <= 0) $fatal(1, "loop_model: the VCO table has a frequency at or below zero");
        if (kf <= 0 || tau1 <= 0 || tau2 <= 0 || leak < 0 || dat_tau <= 0 || dat_track_tau <= 0 || track_tau <= 0 || hold_tau <= 0)
            $fatal(1, "loop_model: Kf, the time constants and the leak must be positive");
        if (vota_min >= vota_max || vdd <= 0) $fatal(1, "loop_model: the OTA range is empty");
        tuning_slopes();
    endtask

    // ------------------------------------------------------------------
    // block equations
    // ------------------------------------------------------------------

    // 1 - exp(-x), accurate for small x
    function automatic real one_less_exp(input real x);
        return x < 1e-6 ? x - x * x / 2 : 1.0 - $exp(-x);
    endfunction

    // VCO tuning curve
    // A monotone cubic through the table keeps Kv continuous between its points; beyond the
    // ends the curve goes on along its end slopes.
    function automatic int segment(input real v);
        int i;
        i = 0;
        while (i < tab_n - 2 && v > tab_v[i + 1]) i++;
        return i;
    endfunction

    function automatic real vco_hz(input real v);
        int i;
        real h;
        real t;
        real f;
        i = segment(v);
        h = tab_v[i + 1] - tab_v[i];
        t = (v - tab_v[i]) / h;
        if (t < 0) f = tab_f[i] + (v - tab_v[i]) * tab_m[i];
        else if (t > 1) f = tab_f[i + 1] + (v - tab_v[i + 1]) * tab_m[i + 1];
        else f = (2 * t ** 3 - 3 * t ** 2 + 1) * tab_f[i] + (t ** 3 - 2 * t ** 2 + t) * h * tab_m[i]
               + (3 * t ** 2 - 2 * t ** 3) * tab_f[i + 1] + (t ** 3 - t ** 2) * h * tab_m[i + 1];
        // a starved ring slows but does not stop below the table
        return f < 0.1 * tab_f[0] ? 0.1 * tab_f[0] : f;
    endfunction

    function automatic real vco_slope(input real v);
        int i;
        real h;
        real t;
        i = segment(v);
        h = tab_v[i + 1] - tab_v[i];
        t = (v - tab_v[i]) / h;
        if (t < 0) return tab_m[i];
        if (t > 1) return tab_m[i + 1];
        return (6 * t ** 2 - 6 * t) * (tab_f[i] - tab_f[i + 1]) / h
               + (3 * t ** 2 - 4 * t + 1) * tab_m[i] + (3 * t ** 2 - 2 * t) * tab_m[i + 1];
    endfunction

    // slopes at the table's points, Fritsch and Carlson's weighted harmonic mean
    task automatic tuning_slopes();
        real left;
        real right;
        real wl;
        real wr;
        tab_m[0] = (tab_f[1] - tab_f[0]) / (tab_v[1] - tab_v[0]);
        tab_m[tab_n - 1] = (tab_f[tab_n - 1] - tab_f[tab_n - 2]) / (tab_v[tab_n - 1] - tab_v[tab_n - 2]);
        for (int i = 1; i < tab_n - 1; i++) begin
            left = (tab_f[i] - tab_f[i - 1]) / (tab_v[i] - tab_v[i - 1]);
            right = (tab_f[i + 1] - tab_f[i]) / (tab_v[i + 1] - tab_v[i]);
            wl = 2 * (tab_v[i + 1] - tab_v[i]) + (tab_v[i] - tab_v[i - 1]);
            wr = (tab_v[i + 1] - tab_v[i]) + 2 * (tab_v[i] - tab_v[i - 1]);
            tab_m[i] = (wl + wr) / (wl / left + wr / right);
        end
    endtask

    // PI filter output, F(s) = (1 + s tau2) / (s tau1 + leak) on the pair drive
    function automatic real vota_free(input real state, input real drive);
        return vref + state + tau2 / tau1 * (drive - leak * state);
    endfunction

    // The OTA clips to its range; from VSS at enable it rises into it.
    function automatic real vota_of(input real state, input real drive);
        real v;
        real low;
        v = vota_free(state, drive);
        low = (vref + state < vota_min) ? 0.0 : vota_min;
        if (!en_q) return 0.0;
        if (v > vota_max) return vota_max;
        if (v < low) return low;
        return v;
    endfunction

    // first-order low-pass over dt with an input ramping linearly from x0 to x1
    function automatic real lowpass(input real y0, input real x0, input real x1, input real dt,
                                    input real tau);
        real slope;
        real decay;
        slope = (x1 - x0) / dt;
        decay = $exp(-dt / tau);
        return x1 - slope * tau + (y0 - x0 + slope * tau) * decay;
    endfunction

    // ------------------------------------------------------------------
    // exact advance from t_last to t
    // ------------------------------------------------------------------
    // Every input change and every REF or VCO edge is an event. Between events UP, DN and the
    // inputs hold, so the integrator and the filters have closed forms, and the VCO's frequency
    // moves linearly with VCTRL.
    task automatic advance(input real t);
        real dt;
        real z_new;
        real z_limit;
        real vctrl_new;
        real dat_new;
        dt = t - t_last;
        if (dt <= 0) return;

        // limiter
        ref_ph = ref_ph + if_q * dt;

        // VCO, frequency linear in time between events
        if (en_q) vco_ph = vco_ph + vco_f * dt + 0.5 * vco_fdot * dt * dt;

        // integrator, tau1 dz/dt = u - leak z
        if (en_q) begin
            if (leak > 0)
                z_new = z + (u / leak - z) * one_less_exp(leak * dt / tau1);
            else
                z_new = z + u * dt / tau1;
            // C charges on while a pulse clips the output, but not past the OTA's range.
            z_limit = vota_max - vref;
            if (z_new > z && z_new > z_limit) z_new = (z > z_limit) ? z : z_limit;
            z_limit = vota_min - vref;
            if (z_new < z && z_new < z_limit) z_new = (z < z_limit) ? z : z_limit;
            z = z_new;
        end

        // test mux, then data filter and track_on filter on the ramp between events
        vctrl_new = open_q ? atest_q : vota_of(z, u);
        dat_new = lowpass(dat, vctrl, vctrl_new, dt, track_q === 1'b1 ? dat_track_tau : dat_tau);
        if (track_q) avg = lowpass(avg, dat, dat_new, dt, track_tau);
        dat = dat_new;
        vctrl = vctrl_new;
        t_last = t;
    endtask

    // ------------------------------------------------------------------
    // PFD
    // ------------------------------------------------------------------
    task automatic pulse_end(input real t);
        wide = (t - pulse_start) > wide_t;
    endtask

    // A second edge of the same input finds its pulse a period long, so WIDE is already high,
    // as it is in the PFD once its ramp passes mid-rail.
    task automatic ref_rise(input real t);
        if (!en_on) return;
        if (dn) begin
            dn = 0;
            pulse_end(t);
        end else if (!up) begin
            up = 1;
            pulse_start = t;
        end else wide = 1;
    endtask

    task automatic vco_rise(input real t);
        if (!en_on) return;
        if (up) begin
            up = 0;
            pulse_end(t);
        end else if (!dn) begin
            dn = 1;
            pulse_start = t;
        end else wide = 1;
    endtask

    // ------------------------------------------------------------------
    // one event
    // ------------------------------------------------------------------
    function automatic real edge_delay(input real phase, input logic level, input real f,
                                       input real fdot);
        real rest;
        real root;
        rest = (level ? 0.5 : 1.0) - phase;
        if (rest < 0) rest = 0;
        if (fdot == 0) return f > 0 ? rest / f : 1.0;
        root = f * f + 2 * fdot * rest;
        if (root < 0) return 1.0;
        return 2 * rest / (f + $sqrt(root));
    endfunction

    task automatic step();
        real t;
        real next;
        real d;
        bit fired;
        t = $realtime * 1e-9;
        advance(t);

        // enable
        if (en_on !== en_q) begin
            up = 0;
            dn = 0;
            wide = 0;
            if (!en_on) begin
                // C holds VREF across it, so VOTA sits at VSS and restarts from there.
                z = -vref;
                vco_ph = 0.5;
                vco_clk = 0;
            end
        end
        en_q = en_on;
        open_q = open_on;
        if_q = if_hz;
        atest_q = atest_v;

        // track gate; its charge steps AVG as it opens
        if (track_on !== track_q) begin
            if (track_q === 1'b1 && track_on === 1'b0) avg = avg + inject;
            track_q = track_on;
        end

        // slicer and hold on the clock's rising edge
        if (cks_on !== cks_q) begin
            if (cks_q === 1'b0 && cks_on === 1'b1) begin
                slice = dat > avg + offset;
                if (!track_on) avg = avg + (dat - avg) * one_less_exp(CKS_PERIOD / hold_tau) + walk;
            end
            cks_q = cks_on;
        end

        // edges due now
        do begin
            fired = 0;
            if (if_q > 0 && ref_ph >= (ref_clk ? 0.5 : 1.0) - if_q * EDGE_TOL) begin
                fired = 1;
                if (ref_clk) ref_clk = 0;
                else begin
                    ref_clk = 1;
                    ref_ph = ref_ph - 1.0;
                    ref_rise(t);
                end
            end
            if (en_on && vco_ph >= (vco_clk ? 0.5 : 1.0) - vco_f * EDGE_TOL) begin
                fired = 1;
                if (vco_clk) vco_clk = 0;
                else begin
                    vco_clk = 1;
                    vco_ph = vco_ph - 1.0;
                    vco_rise(t);
                end
            end
        end while (fired);

        // drive and rates from now on
        u = up ? 2 * PI * kf : (dn ? -2 * PI * kf : 0.0);
        vctrl = open_on ? atest_v : vota_of(z, u);
        if (!en_on || open_on) vctrl_rate = 0;
        else begin
            vctrl_rate = (1 - leak * tau2 / tau1) * (u - leak * z) / tau1;
            if (vctrl != vota_free(z, u) || (z >= vota_max - vref && vctrl_rate > 0)
                || (z <= vota_min - vref && vctrl_rate < 0))
                vctrl_rate = 0;
        end
        vco_f = vco_hz(vctrl);
        vco_fdot = vco_slope(vctrl) * vctrl_rate;

        vctrl_v = vctrl;
        dat_v = dat;
        avg_v = avg;

        // next edge
        next = 1.0;
        if (if_q > 0) next = edge_delay(ref_ph, ref_clk, if_q, 0.0);
        if (en_on) begin
            d = edge_delay(vco_ph, vco_clk, vco_f, vco_fdot);
            if (d < next) next = d;
        end
        // Only the latest wake-up counts, so an input change cancels the one pending.
        seq = seq + 1;
        wake <= #(next * 1e9) seq;
    endtask

    // ------------------------------------------------------------------
    // start and events
    // ------------------------------------------------------------------
    // Parameters come from +model_params=FILE, one "name value" pair a line in SI units.
    initial begin
        string path;
        defaults();
        if ($value$plusargs("model_params=%s", path)) begin
            read_params(path);
            $display("loop_model: parameters from %s", path);
        end else
            $display("loop_model: no +model_params, built-in typical parameters");
        check_params();
        t_last = 0;
        z = -vref;
        u = 0;
        vctrl = 0;
        vctrl_rate = 0;
        dat = 0;
        avg = 0;
        ref_ph = 0.5;
        vco_ph = 0.5;
        vco_f = vco_hz(0);
        vco_fdot = 0;
        up = 0;
        dn = 0;
        pulse_start = 0;
        ref_clk = 0;
        vco_clk = 0;
        wide = 0;
        slice = 0;
        en_q = 1'b0;
        open_q = 1'b0;
        if_q = 0;
        atest_q = 0;
        track_q = 1'bx;
        cks_q = 1'bx;
        seq = 0;
        wake = 0;
        vctrl_v = 0;
        dat_v = 0;
        avg_v = 0;
        #0 step();
    end

    always @(wake) if (wake == seq) step();
    always @(en_on, open_on, track_on, cks_on, if_hz, atest_v) if (seq > 0) step();

endmodule
