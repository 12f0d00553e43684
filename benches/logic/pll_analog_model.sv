`timescale 1ns/1ps

// Behavioural loop around pll_ctrl: the ring from per-band tuning tables, the
// preset, a tri-state PFD and charge pump into the R-C1 plus C2 filter, the
// pump forced up or down with the filter floating, the divider and the lock
// window. The up and down currents are the code's times their own factors. Time advances in fixed steps of STEP ns, and
// every divider edge is placed inside its step by interpolating the ring phase,
// so edge times resolve to 1 ps whatever the step.
module pll_analog_model #(
    parameter real STEP = 0.02
) (
    input  logic       clk_ref,
    input  logic [4:0] band,
    input  logic [5:0] icp,
    input  logic [2:0] rstep,
    input  logic       bias_en,
    input  logic       pump_en,
    input  logic       force_up,
    input  logic       force_dn,
    input  logic       hold_low,
    input  logic       hold_mid,
    input  logic       hold_high,
    output logic       div4,
    output logic       phase_ok
);

    localparam real WINDOW_EDGE = 0.2;
    localparam real PRESET_STEP = 0.05;
    localparam real PRESET_TAU = 5.0;
    localparam real UNIT_AMPS = 1e-6;
    localparam real LOCK_WINDOW = 0.037;
    localparam real REF_PERIOD = 4.0;
    localparam real STEP_SHARES = 14.0;

    real vdd = 0.7;
    real rscale = 1.0;
    real cscale = 1.0;
    real up_scale = 1.0;
    real down_scale = 1.0;
    real resistor, c1, c2;
    real f_low[32], f_mid[32], f_high[32];

    real vctrl, vc1;
    real phase;
    real charge;
    real last_account;
    real up_time, down_time;
    real edge_error;
    int  edges_compared = 0;
    int  hold_conflicts = 0;
    real lead = 0.0;
    bit  align_at_release = 0;
    bit  align_pending = 0;
    real release_time;
    real release_error;
    bit  release_compared = 0;

    logic up = 0, down = 0;
    logic divider_edge = 0;
    event pulse_started;

    // ring frequency in GHz: quadratic through the three table points, straight
    // beyond the window so that it never turns over
    function automatic real ring_ghz(input int code, input real v);
        real half, x, centre, slope, bend, f;
        half   = vdd / 2.0 - WINDOW_EDGE;
        x      = (v - vdd / 2.0) / half;
        centre = f_mid[code];
        slope  = (f_high[code] - f_low[code]) / 2.0;
        bend   = (f_high[code] - 2.0 * f_mid[code] + f_low[code]) / 2.0;
        if (x > 1.0)       f = centre + slope + bend + (slope + 2.0 * bend) * (x - 1.0);
        else if (x < -1.0) f = centre - slope + bend + (slope - 2.0 * bend) * (x + 1.0);
        else               f = centre + slope * x + bend * x * x;
        if (f < 0.1 * centre) f = 0.1 * centre;
        return f;
    endfunction

    function automatic real preset_level();
        if (hold_low)  return vdd / 2.0 - PRESET_STEP;
        if (hold_high) return vdd / 2.0 + PRESET_STEP;
        return vdd / 2.0;
    endfunction

    // filter resistor at the trim's step; resistor holds step 0
    function automatic real resistance();
        return resistor * STEP_SHARES / (STEP_SHARES - rstep);
    endfunction

    // net pump current into vctrl
    function automatic real pump_amps();
        real amps;
        amps = 0.0;
        if (bias_en && ((pump_en && up) || force_up)) amps = amps + up_scale * UNIT_AMPS * icp;
        if (bias_en && ((pump_en && down) || force_dn)) amps = amps - down_scale * UNIT_AMPS * icp;
        return amps;
    endfunction

    // pump charge since the last call, in coulombs
    task automatic account();
        real now;
        now = $realtime;
        charge = charge + pump_amps() * (now - last_account) * 1e-9;
        last_account = now;
    endtask

    // setup
    initial begin
        string path;
        int fd, code, count;
        real low, middle, high;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "model: no +table");
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("rscale=%f", rscale));
        void'($value$plusargs("cscale=%f", cscale));
        void'($value$plusargs("up_scale=%f", up_scale));
        void'($value$plusargs("down_scale=%f", down_scale));
        if ($value$plusargs("lead_ps=%f", lead)) align_at_release = 1;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        for (int i = 0; i < 32; i++) begin
            count = $fscanf(fd, "%d %f %f %f\n", code, low, middle, high);
            if (count != 4 || code != i) $fatal(1, "model: bad table row %0d in %s", i, path);
            f_low[i] = low;
            f_mid[i] = middle;
            f_high[i] = high;
        end
        $fclose(fd);
        resistor = 2.2e3 * rscale;
        c1 = 70e-12 * cscale;
        c2 = 3e-12 * cscale;
        vctrl = vdd / 2.0;
        vc1 = vdd / 2.0;
        phase = 0.0;
        charge = 0.0;
        last_account = 0.0;
        div4 = 1'b1;
        phase_ok = 1'b0;
    end

    // preset, filter and ring
    always begin
        real f, next, crossing, delay, level, through_r, dt;
        #(STEP);
        dt = STEP * 1e-9;
        account();
        if (hold_low + hold_mid + hold_high > 1 || ((hold_low || hold_mid || hold_high) && (pump_en || force_up || force_dn))
            || (force_up && force_dn) || ((force_up || force_dn) && pump_en))
            hold_conflicts++;
        if (hold_low || hold_mid || hold_high) begin
            level = preset_level();
            vctrl = vctrl + (level - vctrl) * STEP / PRESET_TAU;
            vc1 = vc1 + (level - vc1) * STEP / PRESET_TAU;
        end else begin
            through_r = (vctrl - vc1) / resistance();
            vctrl = vctrl + (charge - through_r * dt) / c2;
            vc1 = vc1 + through_r * dt / c1;
        end
        charge = 0.0;
        if (vctrl < 0.0) vctrl = 0.0;
        if (vctrl > vdd) vctrl = vdd;
        if (vc1 < 0.0) vc1 = 0.0;
        if (vc1 > vdd) vc1 = vdd;

        f = ring_ghz(band, vctrl);

        // Divider state at release, when a case asks for it: the next divider
        // edge is placed lead ns ahead of the next reference edge.
        if (align_pending) begin
            align_pending = 0;
            phase = 16.0 * $ceil(phase / 16.0 + 1.0) - f * (release_time + REF_PERIOD - lead * 1e-3 - $realtime);
            div4 = (phase - 4.0 * $floor(phase / 4.0)) < 2.0;
        end

        next = phase + f * STEP;
        crossing = 2.0 * $floor(next / 2.0);
        if (crossing > phase) begin
            delay = (crossing - phase) / f;
            if (crossing - 4.0 * $floor(crossing / 4.0) < 1.0) begin
                div4 <= #(delay) 1'b1;
                if (crossing - 16.0 * $floor(crossing / 16.0) < 1.0)
                    divider_edge <= #(delay) ~divider_edge;
            end else begin
                div4 <= #(delay) 1'b0;
            end
        end
        phase = next;
    end

    always @(posedge pump_en) begin
        release_compared = 0;
        if (align_at_release) begin
            align_pending = 1;
            release_time = $realtime;
        end
    end

    // PFD and pump
    task automatic compare();
        edge_error = down_time - up_time;
        edges_compared++;
        if (!release_compared) release_error = edge_error;
        release_compared = 1;
        up = 0;
        down = 0;
    endtask

    always @(posedge clk_ref) begin
        account();
        if (pump_en && bias_en) begin
            if (!up && !down) -> pulse_started;
            up = 1;
            up_time = $realtime;
            if (down) compare();
        end
    end

    always @(divider_edge) begin
        account();
        if (pump_en && bias_en) begin
            if (!up && !down) -> pulse_started;
            down = 1;
            down_time = $realtime;
            if (up) compare();
        end
    end

    always @(negedge pump_en) begin
        account();
        up = 0;
        down = 0;
    end

    // lock window: low when the pulse outlasts 37 ps, the cell's threshold at tt (lock_window bench)
    always @(pulse_started) begin
        #(LOCK_WINDOW);
        phase_ok = !(up || down);
    end

endmodule
