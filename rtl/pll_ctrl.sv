`timescale 1ns/1ps

// Control logic of the PLL. Everything runs on the reference clock except the
// frequency counter and the reference watchdog, which run on div4.
module pll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div4,
    input  logic        phase_ok,
    input  logic        bus_en,
    input  logic        bus_we,
    input  logic [2:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic [2:0]  rstep,
    output logic        bias_en, pump_en, force_up, force_dn, hold_low, hold_mid, hold_high,
    output logic        locked, loss, cal_error, busy
);

    logic        ref_rst_n;
    logic        div4_rst_n;
    logic        watchdog_clear_n;
    logic        lock_rst_n;
    logic        ref_lost;
    logic [1:0]  phase;
    logic        fault_toggle;
    logic        fault;
    logic        phase_good;
    logic        restart;
    logic        manual;
    logic [4:0]  manual_band;
    logic [5:0]  manual_icp;
    logic [2:0]  manual_rstep;
    logic        cal_fail;
    logic [3:0]  state;
    logic        ref_fault;
    logic [2:0]  faults;
    logic        detect;
    logic        lock_clear;
    logic        counter_clear;
    logic        counter_gate;
    logic        counter_down;
    logic        counter_capture;
    logic        begin_search;
    logic        trial_end;
    logic        neighbour_end;
    logic        low_end;
    logic        high_end;
    logic        loop_end;
    logic        probe_load;
    logic        trim_start;
    logic        trim_load;
    logic        manual_load;
    logic [11:0] count;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic [11:0] loop_gain;
    logic [5:0]  ceiling;
    logic        lock_dropped;

    // resets
    reset_sync ref_reset (.clk(clk_ref), .arst_n(rst_n), .rst_n(ref_rst_n));
    reset_sync div4_reset (.clk(div4), .arst_n(rst_n), .rst_n(div4_rst_n));
    // The watchdog's clear is released on the second reference edge after the
    // reference returns. It is fed by ref_lost alone, which rst_n holds low, so
    // it never releases out of step with ref_rst_n.
    reset_sync watchdog_reset (.clk(clk_ref), .arst_n(!ref_lost), .rst_n(watchdog_clear_n));
    assign lock_rst_n = ref_rst_n && watchdog_clear_n;

    ref_watchdog watchdog (
        .clk_ref(clk_ref), .ref_rst_n(ref_rst_n), .div4(div4), .div4_rst_n(div4_rst_n),
        .phase(phase), .ref_lost(ref_lost), .fault_toggle(fault_toggle)
    );

    // crossings into the reference domain
    toggle_sync fault_sync (.clk(clk_ref), .rst_n(ref_rst_n), .toggle(fault_toggle), .pulse(fault));
    // The lock window's output can change at the reference edge, so it passes
    // two flops before the detector, at two cycles of latency.
    sync_bit phase_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(phase_ok), .q(phase_good));

    ctrl_sequencer sequencer (
        .clk_ref(clk_ref), .rst_n(ref_rst_n), .restart(restart), .manual(manual),
        .cal_fail(cal_fail), .fault(fault), .locked(locked), .phase(phase), .state(state),
        .bias_en(bias_en), .pump_en(pump_en), .force_up(force_up), .force_dn(force_dn),
        .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high), .busy(busy),
        .cal_error(cal_error), .ref_fault(ref_fault), .faults(faults), .detect(detect),
        .lock_clear(lock_clear), .counter_clear(counter_clear), .counter_gate(counter_gate),
        .counter_down(counter_down), .counter_capture(counter_capture),
        .begin_search(begin_search), .trial_end(trial_end), .neighbour_end(neighbour_end),
        .low_end(low_end), .high_end(high_end), .loop_end(loop_end), .probe_load(probe_load),
        .trim_start(trim_start), .trim_load(trim_load), .manual_load(manual_load)
    );

    freq_counter counter (
        .clk_ref(clk_ref), .rst_n(ref_rst_n), .div4(div4), .clear(counter_clear),
        .gate(counter_gate), .down(counter_down), .capture(counter_capture), .count(count)
    );

    band_search search (
        .clk_ref(clk_ref), .rst_n(ref_rst_n), .begin_search(begin_search), .trial_end(trial_end),
        .neighbour_end(neighbour_end), .manual_load(manual_load), .manual_band(manual_band),
        .count(count), .band(band)
    );

    pump_trim trim (
        .clk_ref(clk_ref), .rst_n(ref_rst_n), .low_end(low_end), .high_end(high_end),
        .loop_end(loop_end), .probe_load(probe_load), .trim_start(trim_start),
        .trim_load(trim_load), .manual_load(manual_load), .manual_icp(manual_icp), .manual_rstep(manual_rstep), .count(count),
        .count_low(count_low), .count_high(count_high), .loop_gain(loop_gain), .ceiling(ceiling),
        .icp(icp), .rstep(rstep), .cal_fail(cal_fail)
    );

    lock_detector detector (
        .clk_ref(clk_ref), .rst_n(lock_rst_n), .enable(detect), .clear(lock_clear),
        .phase_ok(phase_good), .locked(locked), .dropped(lock_dropped)
    );

    ctrl_registers registers (
        .clk_ref(clk_ref), .rst_n(ref_rst_n), .bus_en(bus_en), .bus_we(bus_we),
        .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .locked(locked),
        .cal_error(cal_error), .busy(busy), .ref_fault(ref_fault), .state(state), .band(band),
        .icp(icp), .rstep(rstep), .count_low(count_low), .count_high(count_high), .loop_gain(loop_gain),
        .faults(faults), .ceiling(ceiling), .lock_dropped(lock_dropped),
        .lock_cleared(!watchdog_clear_n), .ref_lost(ref_lost), .restart(restart), .manual(manual),
        .manual_band(manual_band), .manual_icp(manual_icp), .manual_rstep(manual_rstep), .loss(loss)
    );

endmodule
