`timescale 1ns/1ps

// Self-checking testbench of pll_ctrl closed around the behavioural loop. It
// runs one case, chosen by +scenario, and writes its result to +report.
module tb_pll_ctrl;

    localparam real REF_HALF = 2.0;
    localparam real TARGET_GHZ = 4.0;
    localparam real COUNT_GHZ = 0.0625;
    localparam int  CYCLE_LIMIT = 6000;
    localparam int  SEQUENCE_CYCLES = 520;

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
    logic        bias_en, pump_en, hold_low, hold_mid, hold_high;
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
    real release_time = 0.0;
    real lock_time = -1.0;
    int  step_cycle = -1;
    bit  manual_sequence = 0;
    bit  fail_sequence = 0;
    int  sequence_errors = 0;
    string first_sequence_error = "none";
    int  unknown_samples = 0;
    int  bias_drops = 0;
    int  short_locks = 0;
    logic busy_before = 0;
    logic bias_before = 0;
    logic locked_before = 0;
    bit   rearmed = 0;
    int   neighbour_band = -1;

    pll_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .div4(div4), .phase_ok(phase_ok),
        .bus_en(bus_en), .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata), .band(band), .icp(icp), .bias_en(bias_en), .pump_en(pump_en),
        .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high), .locked(locked),
        .loss(loss), .cal_error(cal_error), .busy(busy)
    );

    pll_analog_model model (
        .clk_ref(clk_ref), .band(band), .icp(icp), .bias_en(bias_en), .pump_en(pump_en),
        .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high), .div4(div4),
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
        int count_low, count_high;
        count_low = dut.count_low;
        count_high = dut.count_high;
        check(model.hold_conflicts == 0, $sformatf("%0d steps with two holds or a hold with the pump on", model.hold_conflicts));
        check(sequence_errors == 0, $sformatf("%0d sequence errors, first %s", sequence_errors, first_sequence_error));
        check(unknown_samples == 0, $sformatf("%0d samples with an unknown output", unknown_samples));
        check(bias_drops == 0, "bias_en fell outside reset");
        check(short_locks == 0, $sformatf("%0d lock rises after fewer than 32 good cycles", short_locks));
        $fdisplay(report_fd, "case %s %s lock_us=%.4f band=%0d icp=%0d count_low=%0d count_high=%0d cal_error=%0d",
                  name, misses == 0 ? "PASS" : "MISS", lock_time < 0 ? -1.0 : (lock_time - release_time) / 1000.0,
                  band, icp, count_low, count_high, cal_error);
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

    // sequence against the step table, from each entry to the bias step

    function automatic logic [5:0] expected_outputs(input int k);
        // bias_en, hold_low, hold_mid, hold_high, pump_en, busy
        if (k < 48)              return 6'b101001;
        if (manual_sequence)     return k < 278 ? 6'b100011 : 6'b100010;
        if (k < 192)             return 6'b101001;
        if (k < 340)             return 6'b110001;
        if (k < 488)             return 6'b100101;
        if (k < 512)             return 6'b101001;
        if (fail_sequence)       return 6'b101000;
        if (k < 742)             return 6'b100011;
        return 6'b100010;
    endfunction

    always @(negedge clk_ref) begin
        logic [5:0] seen;
        logic [43:0] outputs;
        // reduction first, since Icarus misreads $isunknown of a concatenation
        outputs = {bus_rdata, band, icp, bias_en, pump_en, hold_low, hold_mid, hold_high,
                   locked, loss, cal_error, busy};
        if ((^outputs) !== 1'b0 && (^outputs) !== 1'b1) unknown_samples++;
        if (rst_n && bias_before && !bias_en) bias_drops++;
        // a restart enters the bias step on the next edge
        if (dut.restart) begin
            step_cycle = -1;
            rearmed = 1;
        end else if (rearmed || (busy && !busy_before)) begin
            step_cycle = 0;
            rearmed = 0;
        end else if (step_cycle >= 0) begin
            step_cycle++;
        end
        if (dut.sequencer.state == 4'd4) neighbour_band = band;
        if (step_cycle >= 0 && step_cycle < SEQUENCE_CYCLES + (fail_sequence ? 80 : 0)) begin
            seen = {bias_en, hold_low, hold_mid, hold_high, pump_en, busy};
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

    // band, trim and lock after a calibration that should succeed
    task automatic check_lock();
        logic [15:0] status, trim, gain_low, gain_high;
        real mid, ideal_low, ideal_high, gain, miss, best_miss;
        int difference, code;
        int best, compared, worst_error;

        check(locked === 1'b1, "locked did not rise");
        check(cal_error === 1'b0, "cal_error rose");
        if (locked !== 1'b1) return;
        check(lock_time - release_time <= 5000.0, $sformatf("lock took %.3f us", (lock_time - release_time) / 1000.0));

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

        // gain counts and pump code
        bus_read(3'd2, status);
        bus_read(3'd3, trim);
        bus_read(3'd4, gain_low);
        bus_read(3'd5, gain_high);
        check(status[3:0] == 4'b0001, $sformatf("status %04h after lock", status));
        check(trim[4:0] == band && trim[13:8] == icp, $sformatf("trim register %04h against band %0d icp %0d", trim, band, icp));
        mid = model.vdd / 2.0;
        ideal_low = 128.0 * model.ring_ghz(band, mid - 0.05);
        ideal_high = 128.0 * model.ring_ghz(band, mid + 0.05);
        check(gain_low >= ideal_low - 2.0 && gain_low <= ideal_low + 2.0,
              $sformatf("count_low %0d, ideal %.1f", gain_low, ideal_low));
        check(gain_high >= ideal_high - 2.0 && gain_high <= ideal_high + 2.0,
              $sformatf("count_high %0d, ideal %.1f", gain_high, ideal_high));
        difference = int'(gain_high) - int'(gain_low);
        if (difference > 0) begin
            code = (4096 + difference) / (2 * difference);
            if (code > 26) code = 26;
            if (code < 1) code = 1;
            check(icp == code, $sformatf("icp %0d, round(2048 / %0d) is %0d", icp, difference, code));
            gain = (ideal_high - ideal_low) / 12.8;
            if (2048.0 / (ideal_high - ideal_low) >= 1.0 && 2048.0 / (ideal_high - ideal_low) <= 26.0)
                check(icp * gain >= 144.0 && icp * gain <= 176.0,
                      $sformatf("icp %0d times gain %.2f GHz/V is not within 10%% of 160", icp, gain));
        end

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
        wait_lock(1200);
        check(cal_error === 1'b1, "cal_error did not rise");
        wait_cycles(600);
        check(locked === 1'b0 && lock_time < 0, "locked rose");
        check(busy === 1'b0 && pump_en === 1'b0 && hold_mid === 1'b1, "outputs after a failed calibration");
    endtask

    task automatic check_reset_values(input string when);
        check(bias_en === 0 && pump_en === 0 && hold_low === 0 && hold_mid === 0 && hold_high === 0,
              {"control outputs not at reset values ", when});
        check(locked === 0 && loss === 0 && cal_error === 0 && busy === 0, {"status not at reset values ", when});
        check(band === 5'b10000 && icp === 6'd0 && bus_rdata === 16'd0, {"codes not at reset values ", when});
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
        report_fd = $fopen(report_path, "w");
        if (report_fd == 0) $fatal(1, "cannot write %s", report_path);
        fail_sequence = expect_result == "cal_error";

        // a falling edge, so that every flop sees the reset
        #(0.5);
        rst_n = 0;
        #(0.5);
        check_reset_values("in reset");
        release_reset();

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
            bus_write(3'd1, 16'h2a15);
            bus_read(3'd1, data);
            check(data == 16'h2a15, $sformatf("manual register reads %04h", data));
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
            bus_write(3'd1, 16'((manual_icp << 8) | manual_band));
            bus_write(3'd0, 16'h0003);
            release_time = $realtime;
            wait_lock(1500);
            check(band == manual_band && icp == manual_icp,
                  $sformatf("band %0d icp %0d, manual %0d %0d", band, icp, manual_band, manual_icp));
            check(locked === 1'b1, "locked did not rise in manual mode");
            check(lock_time - release_time < 4.0 * (48 + 230 + 40),
                  "manual lock took longer than bias, preset, acquisition and lock");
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
            wait_cycles(1);
            check(locked === 0, "4 misses in 8 cycles left locked high");
            check(loss === 1, "4 misses in 8 cycles did not set loss");
            lock_time = -1.0;
            release_time = $realtime;
            wait_lock(200);
            check(locked === 1, "locked did not return");
            check(cycle - last_bad >= 32, $sformatf("locked returned %0d cycles after the last miss", cycle - last_bad));
            bus_write(3'd2, 16'h0002);
            check(loss === 0, "loss did not clear on a write of 1");
        end else begin
            check(0, {"unknown scenario ", scenario});
        end

        finish_case();
    end

endmodule
