`timescale 1ns/1ps

// Self-checking testbench of pll_ctrl closed around the behavioural loop. It
// runs one case, chosen by +scenario, and writes its result to +report.
module tb_pll_ctrl;

    localparam real REF_HALF = 2.0;
    localparam real TARGET_GHZ = 4.0;
    localparam real COUNT_GHZ = 0.0625;
    localparam int  CYCLE_LIMIT = 6000;
    localparam int  ACQUIRE_START = 748;
    localparam int  ACQUIRE_CYCLES = 384;
    localparam int  PROBE_CODE = 14;
    localparam int  TRIM_PRODUCT = 1359;
    localparam int  CEILING_RATIO = 117;
    localparam int  STEP_SHARES = 14;
    localparam real WINDOW_NS = 256.0;
    localparam real UNIT_AMPS = 1e-6;
    // loop-gain error budget: two counts of quantisation and 4% for curvature and timing
    localparam real LOOP_GAIN_COUNTS = 2.0;
    localparam real LOOP_GAIN_SHARE = 0.04;

    logic        clk_ref = 0;
    logic        rst_n = 1;
    logic        div4;
    logic        model_phase_ok;
    logic        phase_ok;
    logic        bus_en = 0;
    logic        bus_we = 0;
    logic [2:0]  bus_addr = 0;
    logic [15:0] bus_wdata = 0;
    logic [15:0] bus_rdata;
    logic [4:0]  band;
    logic [5:0]  icp;
    logic [2:0]  rstep;
    logic        bias_en, pump_en, force_up, force_dn, hold_low, hold_mid, hold_high;
    logic        locked, loss, cal_error, busy;

    bit  ref_running = 1;
    bit  mask = 0;
    int  cycle = 0;
    int  good_run = 0;
    int  misses = 0;
    int  report_fd;
    string name = "unnamed";
    string scenario = "lock";
    string expect_result = "lock";
    int  expect_band = -1;
    int  manual_band = 0;
    int  manual_icp = 0;
    int  manual_rstep = 0;
    real release_time = 0.0;
    real lock_time = -1.0;
    int  step_cycle = -1;
    bit  manual_sequence = 0;
    bit  fail_sequence = 0;
    bit  timeout_sequence = 0;
    bit  schedule_off = 0;
    bit  acquired = 0;
    int  expect_faults = -1;
    int  expect_ceiling = -1;
    real gap_ns = 0.0;
    int  gap_cycle = -1;
    real paused_ns = 0.0;
    int  force_conflicts = 0;
    int  sequence_errors = 0;
    string first_sequence_error = "none";
    int  unknown_samples = 0;
    int  bias_drops = 0;
    int  short_locks = 0;
    logic busy_before = 0;
    logic bias_before = 0;
    logic locked_before = 0;
    int   neighbour_band = -1;

    pll_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .div4(div4), .phase_ok(phase_ok),
        .bus_en(bus_en), .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata), .band(band), .icp(icp), .rstep(rstep), .bias_en(bias_en), .pump_en(pump_en),
        .force_up(force_up), .force_dn(force_dn), .hold_low(hold_low), .hold_mid(hold_mid),
        .hold_high(hold_high), .locked(locked), .loss(loss), .cal_error(cal_error), .busy(busy)
    );

    pll_analog_model model (
        .clk_ref(clk_ref), .band(band), .icp(icp), .rstep(rstep), .bias_en(bias_en), .pump_en(pump_en),
        .force_up(force_up), .force_dn(force_dn), .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high), .div4(div4),
        .phase_ok(model_phase_ok)
    );

    assign phase_ok = model_phase_ok && !mask;

    // reference, stopped low while ref_running is clear
    always begin
        #(REF_HALF);
        clk_ref = ref_running ? !clk_ref : 1'b0;
    end

    always @(posedge clk_ref) begin
        cycle++;
        good_run = phase_ok ? good_run + 1 : 0;
    end

    // checks and report
    task automatic check(input bit condition, input string text);
        if (!condition) begin
            misses++;
            $fdisplay(report_fd, "check %s %s", name, text);
        end
    endtask

    task automatic finish_case();
        int count_low, count_high, loop_gain;
        count_low = dut.count_low;
        count_high = dut.count_high;
        loop_gain = 32'(signed'(dut.loop_gain));
        check(model.hold_conflicts == 0,
              $sformatf("%0d steps with two holds or forces, or a hold or force with the pump on", model.hold_conflicts));
        check(force_conflicts == 0, $sformatf("%0d samples with a force outside the rules", force_conflicts));
        check(sequence_errors == 0, $sformatf("%0d sequence errors, first %s", sequence_errors, first_sequence_error));
        check(unknown_samples == 0, $sformatf("%0d samples with an unknown output", unknown_samples));
        check(bias_drops == 0, "bias_en fell outside reset");
        check(short_locks == 0, $sformatf("%0d lock rises after fewer than 32 good cycles", short_locks));
        $fdisplay(report_fd, "case %s %s lock_us=%.4f band=%0d icp=%0d rstep=%0d count_low=%0d count_high=%0d loop_gain=%0d faults=%0d cal_error=%0d",
                  name, misses == 0 ? "PASS" : "MISS", lock_time < 0 ? -1.0 : (lock_time - release_time) / 1000.0,
                  band, icp, rstep, count_low, count_high, loop_gain, dut.faults, cal_error);
        $fdisplay(report_fd, "end %s", name);
        $fclose(report_fd);
        $finish;
    endtask

    always @(posedge clk_ref) begin
        if (cycle > CYCLE_LIMIT) begin
            check(0, $sformatf("ran past %0d reference cycles", CYCLE_LIMIT));
            finish_case();
        end
    end

    // sequence against the step table, from the first cycle of each bias step

    function automatic logic [7:0] expected_outputs(input int k);
        int t;
        // bias_en, hold_low, hold_mid, hold_high, pump_en, busy, force_up, force_dn
        if (k < 16)              return 8'b10100100;
        if (k < 48)              return 8'b10100100;
        if (manual_sequence)     return acquired ? 8'b10001000 : 8'b10001100;
        if (k < 192)             return 8'b10100100;
        if (k < 276)             return 8'b11000100;
        if (k < 360)             return 8'b10010100;
        if (k < 376)             return 8'b10100100;
        if (k < 732) begin
            t = k - 376;
            if (t < 32)          return 8'b10000101;
            if (t >= 352)        return 8'b10100100;
            return ((t - 32) / 64) % 2 == 0 ? 8'b10000110 : 8'b10000101;
        end
        if (k < ACQUIRE_START)   return 8'b10100100;
        if (fail_sequence)       return 8'b10100000;
        if (timeout_sequence && k >= ACQUIRE_START + ACQUIRE_CYCLES) return 8'b10100000;
        return acquired ? 8'b10001000 : 8'b10001100;
    endfunction

    always @(negedge clk_ref) begin
        logic [7:0] seen;
        logic [48:0] outputs;
        // reduction first, since Icarus misreads $isunknown of a concatenation
        outputs = {bus_rdata, band, icp, rstep, bias_en, pump_en, force_up, force_dn, hold_low, hold_mid, hold_high,
                   locked, loss, cal_error, busy};
        if ((^outputs) !== 1'b0 && (^outputs) !== 1'b1) unknown_samples++;
        if (rst_n && bias_before && !bias_en) bias_drops++;
        if ((force_up && force_dn) || ((force_up || force_dn) && (pump_en || hold_low || hold_mid || hold_high)))
            force_conflicts++;
        // a step entered out of turn waits for the watchdog's phase, so the
        // schedule starts on the first bias cycle that counts
        if (dut.sequencer.state == 4'd1 && dut.sequencer.timer == 9'd0 && !dut.sequencer.stall) begin
            step_cycle = 0;
            acquired = 0;
        end else if (dut.sequencer.state == 4'd1 && dut.sequencer.timer == 9'd0) begin
            step_cycle = -1;
        end else if (step_cycle >= 0) begin
            step_cycle++;
        end
        if (dut.sequencer.state == 4'd4) neighbour_band = band;
        if (locked_before && (manual_sequence || step_cycle >= ACQUIRE_START)) acquired = 1;
        if (step_cycle >= 0 && !schedule_off && step_cycle < ACQUIRE_START + ACQUIRE_CYCLES + 80) begin
            seen = {bias_en, hold_low, hold_mid, hold_high, pump_en, busy, force_up, force_dn};
            if (seen !== expected_outputs(step_cycle)) begin
                if (sequence_errors == 0)
                    first_sequence_error = $sformatf("at step cycle %0d: %b, expected %b", step_cycle, seen,
                                                     expected_outputs(step_cycle));
                sequence_errors++;
            end
        end
        if (locked && !locked_before) begin
            if (lock_time < 0) lock_time = $realtime;
            if (good_run < 32) short_locks++;
        end
        busy_before = busy;
        bias_before = bias_en;
        locked_before = locked;
    end

    always @(negedge rst_n) step_cycle = -1;

    // bus
    task automatic bus_write(input logic [2:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        bus_en = 1;
        bus_we = 1;
        bus_addr = address;
        bus_wdata = data;
        @(negedge clk_ref);
        bus_en = 0;
        bus_we = 0;
        bus_wdata = 0;
    endtask

    task automatic bus_read(input logic [2:0] address, output logic [15:0] data);
        @(negedge clk_ref);
        bus_en = 1;
        bus_we = 0;
        bus_addr = address;
        @(negedge clk_ref);
        bus_en = 0;
        data = bus_rdata;
    endtask

    // steps of a case
    task automatic release_reset();
        repeat (4) @(negedge clk_ref);
        rst_n = 1;
        release_time = $realtime;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk_ref);
    endtask

    task automatic wait_lock(input int limit);
        int waited;
        waited = 0;
        while (!locked && !cal_error && waited < limit) begin
            @(negedge clk_ref);
            waited++;
        end
    endtask

    function automatic int nearest_band();
        int best;
        real distance, best_distance;
        best = 0;
        best_distance = 1e9;
        for (int code = 0; code < 32; code++) begin
            distance = model.ring_ghz(code, model.vdd / 2.0) - TARGET_GHZ;
            if (distance < 0) distance = -distance;
            if (distance < best_distance) begin
                best = code;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    // round(TRIM_PRODUCT (14 - step) / (14 M)), at most 63
    function automatic int rounded_code(input int loop_gain, input int step);
        int rounded;
        rounded = (2 * TRIM_PRODUCT * (STEP_SHARES - step) + STEP_SHARES * loop_gain) / (2 * STEP_SHARES * loop_gain);
        return rounded > 63 ? 63 : rounded;
    endfunction

    // The trim arithmetic: 0 the code, 1 the rounded code at step 0, 2 the ceiling, 3 the resistor step,
    // the smallest whose rounded code is at most the ceiling, or 7 where none is
    function automatic int trim_code(input int loop_gain, input int gain, input int which);
        int rounded, ceiling, step;
        ceiling = CEILING_RATIO * gain / (4 * loop_gain);
        if (ceiling > 63) ceiling = 63;
        step = 7;
        for (int s = 7; s >= 0; s--)
            if (rounded_code(loop_gain, s) <= ceiling) step = s;
        rounded = rounded_code(loop_gain, step);
        if (which == 1) return rounded_code(loop_gain, 0);
        if (which == 2) return ceiling;
        if (which == 3) return step;
        if (rounded > ceiling) rounded = ceiling;
        return rounded < 1 ? 1 : rounded;
    endfunction

    // code times the resistor's ratio at its step: what the trim holds at TRIM_PRODUCT / M
    function automatic real trimmed_product(input int code, input int step);
        return code * real'(STEP_SHARES) / (STEP_SHARES - step);
    endfunction

    // M from the model: Kvco at mid times the mean probe current times R, over
    // four counted windows that each start on a change of direction. C2 takes
    // C2 / (C1 + C2) of the step at vctrl, and the counter's window trails the
    // force by the gate's synchronizer, 2.5 div4 cycles, which shortens the
    // part of the R step that it misses.
    function automatic real expected_loop_gain(input int code);
        real half, kvco, share, tau, lag, window;
        half = model.vdd / 2.0 - model.WINDOW_EDGE;
        kvco = (model.f_high[code] - model.f_low[code]) / 2.0 / half * 1e9;
        share = model.c1 / (model.c1 + model.c2);
        tau = model.resistor * model.c1 * model.c2 / (model.c1 + model.c2) * 1e9;
        lag = 2.5 * 4.0 / model.ring_ghz(code, model.vdd / 2.0);
        window = WINDOW_NS + 2.0 * tau - 2.0 * lag - 4.0 * tau * $exp(-lag / tau);
        return kvco * PROBE_CODE * UNIT_AMPS * (model.up_scale + model.down_scale) / 2.0 * model.resistor
               * share * share * window * 1e-9;
    endfunction

    // band, trim and lock after a calibration that should succeed
    task automatic check_lock();
        logic [15:0] status, trim, gain_low, gain_high, loop_word, faults_word;
        real mid, ideal_low, ideal_high, ideal_loop, miss, best_miss;
        int difference, code, loop_gain, lowest, highest, lowest_step, highest_step;
        int best, compared, worst_error;

        check(locked === 1'b1, "locked did not rise");
        check(cal_error === 1'b0, "cal_error rose");
        if (locked !== 1'b1) return;
        check(lock_time - release_time - paused_ns <= 5000.0,
              $sformatf("lock took %.3f us with the reference running", (lock_time - release_time - paused_ns) / 1000.0));

        // band
        best = nearest_band();
        miss = model.ring_ghz(band, model.vdd / 2.0) - TARGET_GHZ;
        best_miss = model.ring_ghz(best, model.vdd / 2.0) - TARGET_GHZ;
        if (miss < 0) miss = -miss;
        if (best_miss < 0) best_miss = -best_miss;
        check(miss <= best_miss + COUNT_GHZ, $sformatf("band %0d, nearest at mid is %0d", band, best));
        if (expect_band >= 0) check(band == expect_band, $sformatf("band %0d, expected %0d", band, expect_band));
        if (expect_band == 31)
            check(neighbour_band == 31, $sformatf("band %0d in the neighbour step", neighbour_band));

        // gain counts, loop-gain count and pump code
        bus_read(3'd2, status);
        bus_read(3'd3, trim);
        bus_read(3'd4, gain_low);
        bus_read(3'd5, gain_high);
        bus_read(3'd6, loop_word);
        bus_read(3'd7, faults_word);
        check(status[4:0] == 5'b00001, $sformatf("status %04h after lock", status));
        check(trim[4:0] == band && trim[13:8] == icp && trim[7:5] == rstep,
              $sformatf("trim register %04h against band %0d icp %0d rstep %0d", trim, band, icp, rstep));
        mid = model.vdd / 2.0;
        ideal_low = 64.0 * model.ring_ghz(band, mid - 0.05);
        ideal_high = 64.0 * model.ring_ghz(band, mid + 0.05);
        check(gain_low >= ideal_low - 2.0 && gain_low <= ideal_low + 2.0,
              $sformatf("count_low %0d, ideal %.1f", gain_low, ideal_low));
        check(gain_high >= ideal_high - 2.0 && gain_high <= ideal_high + 2.0,
              $sformatf("count_high %0d, ideal %.1f", gain_high, ideal_high));
        loop_gain = 32'(signed'(loop_word));
        ideal_loop = expected_loop_gain(band);
        check(loop_gain >= ideal_loop * (1.0 - LOOP_GAIN_SHARE) - LOOP_GAIN_COUNTS
              && loop_gain <= ideal_loop * (1.0 + LOOP_GAIN_SHARE) + LOOP_GAIN_COUNTS,
              $sformatf("loop gain %0d, from the model %.1f", loop_gain, ideal_loop));
        difference = int'(gain_high) - int'(gain_low);
        if (difference > 0 && loop_gain > 0) begin
            code = trim_code(loop_gain, difference, 0);
            check(icp == code, $sformatf("icp %0d, the trim of M %0d and G %0d is %0d", icp, loop_gain, difference, code));
            check(rstep == trim_code(loop_gain, difference, 3),
                  $sformatf("rstep %0d, the trim of M %0d and G %0d is %0d", rstep, loop_gain, difference,
                            trim_code(loop_gain, difference, 3)));
            check(faults_word[13:8] == trim_code(loop_gain, difference, 2),
                  $sformatf("ceiling %0d, expected %0d", faults_word[13:8], trim_code(loop_gain, difference, 2)));
            // the code from the model, over the error budget of M and of both gain counts
            lowest = trim_code(int'($ceil(ideal_loop * (1.0 + LOOP_GAIN_SHARE) + LOOP_GAIN_COUNTS)),
                               int'($floor(ideal_high - ideal_low)) - 4, 0);
            highest = trim_code(int'($floor(ideal_loop * (1.0 - LOOP_GAIN_SHARE) - LOOP_GAIN_COUNTS)),
                                int'($ceil(ideal_high - ideal_low)) + 4, 0);
            lowest_step = trim_code(int'($ceil(ideal_loop * (1.0 + LOOP_GAIN_SHARE) + LOOP_GAIN_COUNTS)),
                                    int'($floor(ideal_high - ideal_low)) - 4, 3);
            highest_step = trim_code(int'($floor(ideal_loop * (1.0 - LOOP_GAIN_SHARE) - LOOP_GAIN_COUNTS)),
                                     int'($ceil(ideal_high - ideal_low)) + 4, 3);
            check(trimmed_product(icp, rstep) >= trimmed_product(lowest, lowest_step) - 1e-9
                  && trimmed_product(icp, rstep) <= trimmed_product(highest, highest_step) + 1e-9,
                  $sformatf("icp %0d at rstep %0d, the model gives %0d at %0d to %0d at %0d", icp, rstep, lowest,
                            lowest_step, highest, highest_step));
            // 1: the ceiling binds at step 0 and a resistor step brings the code under it;
            // 2: it binds at every step, so the last step runs at the ceiling
            if (expect_ceiling == 1)
                check(rstep > 0 && rstep < 7 && icp <= faults_word[13:8]
                      && trim_code(loop_gain, difference, 1) > faults_word[13:8],
                      $sformatf("rstep %0d, icp %0d, ceiling %0d, rounded code at step 0 %0d", rstep, icp,
                                faults_word[13:8], trim_code(loop_gain, difference, 1)));
            if (expect_ceiling == 2)
                check(rstep == 7 && icp == faults_word[13:8] && rounded_code(loop_gain, 7) > icp,
                      $sformatf("rstep %0d, icp %0d, ceiling %0d, rounded code at step 7 %0d", rstep, icp,
                                faults_word[13:8], rounded_code(loop_gain, 7)));
            if (expect_ceiling == 0)
                check(rstep == 0 && icp == trim_code(loop_gain, difference, 1) && icp < faults_word[13:8],
                      $sformatf("icp %0d at rstep %0d is not the rounded code under the ceiling %0d", icp, rstep,
                                faults_word[13:8]));
        end
        if (expect_faults >= 0)
            check(faults_word[2:0] == expect_faults, $sformatf("%0d faults, expected %0d", faults_word[2:0], expect_faults));

        // first PFD comparison after the release, when the case placed it
        if (model.align_at_release)
            check(model.release_error * 1000.0 > -model.lead - 10.0 && model.release_error * 1000.0 < -model.lead + 10.0,
                  $sformatf("first edge error %.0f ps, placed at %.0f ps", model.release_error * 1000.0, -model.lead));

        // holds lock, phase inside the window
        compared = model.edges_compared;
        worst_error = 0;
        for (int i = 0; i < 100; i++) begin
            @(negedge clk_ref);
            check(locked === 1'b1, $sformatf("locked fell %0d cycles after rising", i));
            if (model.edge_error * 1000.0 > worst_error) worst_error = int'(model.edge_error * 1000.0);
            if (-model.edge_error * 1000.0 > worst_error) worst_error = int'(-model.edge_error * 1000.0);
            if (locked !== 1'b1) break;
        end
        check(model.edges_compared - compared >= 99, "the PFD compared too few edges in lock");
        check(worst_error < 25, $sformatf("edge error %0d ps in lock", worst_error));
    endtask

    task automatic check_failed_calibration();
        wait_lock(1600);
        check(cal_error === 1'b1, "cal_error did not rise");
        wait_cycles(600);
        check(locked === 1'b0 && lock_time < 0, "locked rose");
        check(busy === 1'b0 && pump_en === 1'b0 && hold_mid === 1'b1, "outputs after a failed calibration");
    endtask

    task automatic check_reset_values(input string when);
        check(bias_en === 0 && pump_en === 0 && force_up === 0 && force_dn === 0 && hold_low === 0 && hold_mid === 0
              && hold_high === 0,
              {"control outputs not at reset values ", when});
        check(locked === 0 && loss === 0 && cal_error === 0 && busy === 0, {"status not at reset values ", when});
        check(band === 5'b10000 && icp === 6'd0 && rstep === 3'd0 && bus_rdata === 16'd0,
              {"codes not at reset values ", when});
    endtask

    // cases
    initial begin
        string report_path;
        logic [15:0] data;
        int cycles_before, restart_cycle, last_bad;
        real stop_time;

        if (!$value$plusargs("report=%s", report_path)) $fatal(1, "no +report");
        void'($value$plusargs("case=%s", name));
        void'($value$plusargs("scenario=%s", scenario));
        void'($value$plusargs("expect=%s", expect_result));
        void'($value$plusargs("expect_band=%d", expect_band));
        void'($value$plusargs("manual_band=%d", manual_band));
        void'($value$plusargs("manual_icp=%d", manual_icp));
        void'($value$plusargs("manual_rstep=%d", manual_rstep));
        void'($value$plusargs("expect_faults=%d", expect_faults));
        void'($value$plusargs("expect_ceiling=%d", expect_ceiling));
        void'($value$plusargs("gap_ns=%f", gap_ns));
        void'($value$plusargs("gap_cycle=%d", gap_cycle));
        report_fd = $fopen(report_path, "w");
        if (report_fd == 0) $fatal(1, "cannot write %s", report_path);
        fail_sequence = expect_result == "cal_error" && scenario == "lock";
        timeout_sequence = scenario == "no_phase_ok";
        mask = scenario == "no_phase_ok";

        // a falling edge, so that every flop sees the reset
        #(0.5);
        rst_n = 0;
        #(0.5);
        check_reset_values("in reset");
        if (scenario == "late_reference") begin
            // the reference stays low from here, and the ring runs on
            ref_running = 0;
            #(16.0);
            rst_n = 1;
            release_time = $realtime;
            #(300.0);
            ref_running = 1;
        end else begin
            release_reset();
        end

        if (scenario == "lock") begin
            if (expect_result == "cal_error") begin
                check_failed_calibration();
            end else begin
                wait_lock(1500);
                check_lock();
            end
        end else if (scenario == "reset_in_search") begin
            wait_cycles(100);
            check(dut.sequencer.state == 4'd3, "not in the band search at cycle 100");
            #(1.0);
            rst_n = 0;
            #(0.5);
            check_reset_values("just after rst_n fell");
            wait_cycles(3);
            release_reset();
            wait_lock(1500);
            check_lock();
        end else if (scenario == "register_restart") begin
            wait_lock(1500);
            check_lock();
            bus_write(3'd1, 16'h2ab5);
            bus_read(3'd1, data);
            check(data == 16'h2ab5, $sformatf("manual register reads %04h", data));
            bus_read(3'd0, data);
            check(data == 16'h0000, $sformatf("control register reads %04h", data));
            bus_write(3'd0, 16'h0001);
            release_time = $realtime;
            lock_time = -1.0;
            wait_cycles(2);
            check(locked === 0 && busy === 1 && pump_en === 0 && hold_mid === 1 && bias_en === 1,
                  "restart did not return to the bias step");
            check(dut.sequencer.state == 4'd1, "sequencer not in the bias step after restart");
            wait_lock(1500);
            check_lock();
            check(loss === 0, "restart set the loss bit");
        end else if (scenario == "manual") begin
            manual_sequence = 1;
            wait_cycles(4);
            bus_write(3'd1, 16'((manual_icp << 8) | (manual_rstep << 5) | manual_band));
            bus_write(3'd0, 16'h0003);
            release_time = $realtime;
            wait_lock(1500);
            check(band == manual_band && icp == manual_icp && rstep == manual_rstep,
                  $sformatf("band %0d icp %0d rstep %0d, manual %0d %0d %0d", band, icp, rstep, manual_band,
                            manual_icp, manual_rstep));
            check(locked === 1'b1, "locked did not rise in manual mode");
            check(lock_time - release_time < 4.0 * (48 + ACQUIRE_CYCLES),
                  "manual lock took longer than bias, preset and acquisition");
            bus_read(3'd0, data);
            check(data == 16'h0002, $sformatf("control register reads %04h", data));
        end else if (scenario == "ref_stopped") begin
            wait_lock(1500);
            check_lock();
            check(dut.detector.good_cycles == 5'd31, "good cycle count not full before the stop");
            ref_running = 0;
            stop_time = $realtime;
            cycles_before = cycle;
            #(300.0);
            check(cycle <= cycles_before + 1, "reference edges during the stop");
            check(locked === 0, "locked still high 300 ns into the stop");
            check(loss === 1, "loss not set 300 ns into the stop");
            check(dut.detector.good_cycles == 5'd0, "good cycle count not cleared during the stop");
            #(stop_time + 2000.0 - $realtime);
            ref_running = 1;
            restart_cycle = cycle;
            release_time = $realtime;
            lock_time = -1.0;
            wait_lock(2500);
            check(locked === 1'b1, "locked did not return after the reference came back");
            check(cycle - restart_cycle >= 32, $sformatf("locked returned %0d cycles after the reference", cycle - restart_cycle));
            check(loss === 1, "loss did not stay set");
            bus_write(3'd2, 16'h0002);
            bus_read(3'd2, data);
            check(data[1] == 0 && loss === 0, "loss did not clear on a write of 1");
        end else if (scenario == "drop_rule") begin
            wait_lock(1500);
            check_lock();
            @(negedge clk_ref);
            for (int i = 0; i < 8; i++) begin
                mask = i == 0 || i == 3 || i == 6;
                @(negedge clk_ref);
            end
            mask = 0;
            wait_cycles(8);
            check(locked === 1, "3 misses in 8 cycles dropped locked");
            check(loss === 0, "3 misses in 8 cycles set loss");
            for (int i = 0; i < 8; i++) begin
                mask = i == 0 || i == 2 || i == 5 || i == 7;
                @(negedge clk_ref);
            end
            mask = 0;
            last_bad = cycle;
            // two flops of phase_ok and the detector's register
            wait_cycles(3);
            check(locked === 0, "4 misses in 8 cycles left locked high");
            check(loss === 1, "4 misses in 8 cycles did not set loss");
            lock_time = -1.0;
            release_time = $realtime;
            wait_lock(200);
            check(locked === 1, "locked did not return");
            check(cycle - last_bad >= 32, $sformatf("locked returned %0d cycles after the last miss", cycle - last_bad));
            bus_write(3'd2, 16'h0002);
            check(loss === 0, "loss did not clear on a write of 1");
        end else if (scenario == "gap") begin
            // the reference stopped low for gap_ns from the falling edge of a step cycle
            wait (step_cycle == gap_cycle);
            schedule_off = 1;
            stop_time = $realtime;
            ref_running = 0;
            #(gap_ns);
            ref_running = 1;
            paused_ns = gap_ns;
            if (expect_result == "cal_error") begin
                check_failed_calibration();
            end else begin
                wait_lock(2500);
                check_lock();
            end
        end else if (scenario == "gap_repeat") begin
            schedule_off = 1;
            fork
                forever begin
                    #(release_time + 2000.0 * (1 + int'(($realtime - release_time) / 2000.0)) - $realtime);
                    @(negedge clk_ref);
                    ref_running = 0;
                    #(gap_ns);
                    ref_running = 1;
                end
            join_none
            wait_cycles(1);
            while (!cal_error && cycle < CYCLE_LIMIT - 100) @(negedge clk_ref);
            check(cal_error === 1'b1, "cal_error did not rise");
            check(busy === 1'b0 && pump_en === 1'b0 && hold_mid === 1'b1 && locked === 1'b0,
                  "outputs after the fourth fault");
            wait_cycles(4);
            bus_read(3'd2, data);
            check(data[4] == 1'b1 && data[2] == 1'b1, $sformatf("status %04h, ref_fault and cal_error expected", data));
            bus_read(3'd7, data);
            check(data[2:0] == 3'd4, $sformatf("%0d faults at the stop", data[2:0]));
            disable fork;
        end else if (scenario == "late_reference") begin
            wait_lock(2500);
            check_lock();
            bus_read(3'd2, data);
            check(data[1] == 1'b0 && loss === 1'b0, $sformatf("status %04h after lock, loss expected clear", data));
        end else if (scenario == "no_phase_ok") begin
            check_failed_calibration();
        end else begin
            check(0, {"unknown scenario ", scenario});
        end

        finish_case();
    end

endmodule
