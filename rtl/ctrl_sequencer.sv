`timescale 1ns/1ps

// Start-up sequencer. It walks bias, preset, band search, neighbour, both gain
// counts, the probe preset, the forced loop-gain windows and the trim on a step
// timer, then acquires until the lock detector reports lock. Every output is
// registered from the next state and timer, so each step's outputs change on its
// first edge and nothing glitches into the analog blocks or the div4 domain.
// Manual mode goes from the preset straight to acquisition.
module ctrl_sequencer (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       manual,
    input  logic       cal_fail,
    input  logic       fault,
    input  logic       locked,
    input  logic [1:0] phase,
    output logic [3:0] state,
    output logic       bias_en,
    output logic       pump_en,
    output logic       force_up,
    output logic       force_dn,
    output logic       hold_low,
    output logic       hold_mid,
    output logic       hold_high,
    output logic       busy,
    output logic       cal_error,
    output logic       ref_fault,
    output logic [2:0] faults,
    output logic       detect,
    output logic       lock_clear,
    output logic       counter_clear,
    output logic       counter_gate,
    output logic       counter_down,
    output logic       counter_capture,
    output logic       begin_search,
    output logic       trial_end,
    output logic       neighbour_end,
    output logic       low_end,
    output logic       high_end,
    output logic       loop_end,
    output logic       probe_load,
    output logic       trim_start,
    output logic       trim_load,
    output logic       manual_load
);

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] PRESET    = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] NEIGHBOUR = 4'd4;
    localparam logic [3:0] GAIN_LOW  = 4'd5;
    localparam logic [3:0] GAIN_HIGH = 4'd6;
    localparam logic [3:0] PROBE     = 4'd7;
    localparam logic [3:0] LOOP_GAIN = 4'd8;
    localparam logic [3:0] TRIM      = 4'd9;
    localparam logic [3:0] ACQUIRE   = 4'd10;
    localparam logic [3:0] TRACK     = 4'd11;
    localparam logic [3:0] FAIL      = 4'd12;

    // step lengths in reference cycles
    localparam logic [8:0] BIAS_CYCLES    = 9'd16;
    localparam logic [8:0] PRESET_CYCLES  = 9'd32;
    localparam logic [8:0] SHORT_SETTLE   = 9'd4;
    localparam logic [8:0] SHORT_WINDOW   = 9'd16;
    localparam logic [8:0] GAIN_SETTLE    = 9'd16;
    localparam logic [8:0] GAIN_WINDOW    = 9'd64;
    localparam logic [8:0] FORCED_WINDOW  = 9'd64;
    localparam logic [8:0] LOOP_SETTLE    = FORCED_WINDOW / 9'd2;
    localparam logic [8:0] LOOP_WINDOW    = FORCED_WINDOW * 9'd5;
    localparam logic [8:0] DRAIN          = 9'd4;
    localparam logic [8:0] PROBE_CYCLES   = 9'd16;
    localparam logic [8:0] TRIM_CYCLES    = 9'd16;
    localparam logic [8:0] ACQUIRE_CYCLES = 9'd384;
    localparam logic [2:0] TRIALS         = 3'd5;
    localparam logic [2:0] FAULT_LIMIT    = 3'd4;
    localparam logic [9:0] HELD_CYCLES    = 10'd1023;

    logic [8:0] timer;
    logic [2:0] trial;
    logic [9:0] held;
    logic [3:0] state_next;
    logic [8:0] timer_next;
    logic [2:0] trial_next;
    logic [8:0] length;
    logic       step_end;
    logic       stall;
    logic       counting;
    logic       repeat_step;
    logic       fault_stop;
    logic [2:0] window_next;
    logic       measuring_next;
    logic [8:0] settle_next;
    logic [8:0] window_length_next;
    logic [8:0] length_next;

    function automatic logic [8:0] step_settle(input logic [3:0] step);
        case (step)
            SEARCH, NEIGHBOUR:   return SHORT_SETTLE;
            GAIN_LOW, GAIN_HIGH: return GAIN_SETTLE;
            LOOP_GAIN:           return LOOP_SETTLE;
            default:             return 9'd0;
        endcase
    endfunction

    function automatic logic [8:0] step_window(input logic [3:0] step);
        case (step)
            SEARCH, NEIGHBOUR:   return SHORT_WINDOW;
            GAIN_LOW, GAIN_HIGH: return GAIN_WINDOW;
            LOOP_GAIN:           return LOOP_WINDOW;
            default:             return 9'd0;
        endcase
    endfunction

    function automatic logic [8:0] step_length(input logic [3:0] step);
        case (step)
            IDLE:                return 9'd1;
            BIAS:                return BIAS_CYCLES;
            PRESET:              return PRESET_CYCLES;
            SEARCH, NEIGHBOUR, GAIN_LOW,
            GAIN_HIGH, LOOP_GAIN: return step_settle(step) + step_window(step) + DRAIN;
            PROBE:               return PROBE_CYCLES;
            TRIM:                return TRIM_CYCLES;
            ACQUIRE:             return ACQUIRE_CYCLES;
            default:             return 9'd0;
        endcase
    endfunction

    // Forced window of a loop-gain cycle: 0 is the uncounted half window down,
    // then 1 up, 2 down, 3 up (not counted), 4 down, 5 up, and 6 past the last.
    function automatic logic [2:0] forced_window(input logic [8:0] cycle);
        logic [8:0] offset;
        if (cycle < LOOP_SETTLE) return 3'd0;
        offset = cycle - LOOP_SETTLE;
        if (offset >= LOOP_WINDOW) return 3'd6;
        return 3'(offset[8:6]) + 3'd1;
    endfunction

    // Every step length is a multiple of four, so each step starts on the same
    // phase of the watchdog's marker (a band change falls in the middle of one
    // of its levels, which halves the jump the period check sees). A step that
    // is entered out of turn, after a fault or a restart, waits at timer 0
    // until that phase comes round.
    assign length   = step_length(state);
    assign stall    = timer == 9'd0 && phase != 2'd1 && length > 9'd1;
    assign step_end = length != 9'd0 && !stall && timer == length - 9'd1;

    assign counting    = state == SEARCH || state == NEIGHBOUR || state == GAIN_LOW || state == GAIN_HIGH
                         || state == PROBE || state == LOOP_GAIN;
    assign fault_stop  = fault && faults == FAULT_LIMIT - 3'd1 && state != IDLE && state != FAIL;
    assign repeat_step = fault && counting;

    // step pulses to the search and the trim
    assign begin_search  = restart || state == IDLE;
    assign trial_end     = !restart && !fault && state == SEARCH && step_end;
    assign neighbour_end = !restart && !fault && state == NEIGHBOUR && step_end;
    assign low_end       = !restart && !fault && state == GAIN_LOW && step_end;
    assign high_end      = !restart && !fault && state == GAIN_HIGH && step_end;
    assign loop_end      = !restart && !fault && state == LOOP_GAIN && step_end;
    assign probe_load    = !restart && !fault_stop && state_next == PROBE && state != PROBE;
    assign trim_start    = !restart && state == TRIM && timer == 9'd0;
    assign trim_load     = !restart && !fault_stop && state == TRIM && step_end && !cal_fail;
    assign manual_load   = !restart && !fault_stop && state == PRESET && step_end && manual;
    assign lock_clear    = fault && (state == ACQUIRE || state == TRACK);

    // next step
    always_comb begin
        state_next = state;
        timer_next = stall ? timer : timer + 9'd1;
        trial_next = trial;
        if (restart) begin
            state_next = BIAS;
            timer_next = '0;
            trial_next = '0;
        end else if (fault_stop) begin
            state_next = FAIL;
            timer_next = '0;
        end else if (repeat_step) begin
            // a loop-gain fault repeats the whole measurement from its preset
            state_next = state == LOOP_GAIN ? PROBE : state;
            timer_next = '0;
        end else if (state == TRACK || state == FAIL) begin
            timer_next = timer;
        end else if (state == ACQUIRE && locked) begin
            state_next = TRACK;
            timer_next = '0;
        end else if (step_end) begin
            timer_next = '0;
            case (state)
                IDLE:      state_next = BIAS;
                BIAS:      state_next = PRESET;
                PRESET:    state_next = manual ? ACQUIRE : SEARCH;
                SEARCH: begin
                    trial_next = trial + 3'd1;
                    if (trial == TRIALS - 3'd1) state_next = NEIGHBOUR;
                end
                NEIGHBOUR: state_next = GAIN_LOW;
                GAIN_LOW:  state_next = GAIN_HIGH;
                GAIN_HIGH: state_next = PROBE;
                PROBE:     state_next = LOOP_GAIN;
                LOOP_GAIN: state_next = TRIM;
                TRIM:      state_next = cal_fail ? FAIL : ACQUIRE;
                default:   state_next = FAIL;
            endcase
        end
    end

    // counter window of the next cycle
    assign settle_next        = step_settle(state_next);
    assign window_length_next = step_window(state_next);
    assign length_next        = step_length(state_next);
    assign measuring_next     = window_length_next != 9'd0;
    assign window_next        = state_next == LOOP_GAIN ? forced_window(timer_next) : 3'd0;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            timer           <= '0;
            trial           <= '0;
            bias_en         <= 1'b0;
            pump_en         <= 1'b0;
            force_up        <= 1'b0;
            force_dn        <= 1'b0;
            hold_low        <= 1'b0;
            hold_mid        <= 1'b0;
            hold_high       <= 1'b0;
            busy            <= 1'b0;
            cal_error       <= 1'b0;
            detect          <= 1'b0;
            counter_clear   <= 1'b1;
            counter_gate    <= 1'b0;
            counter_down    <= 1'b0;
            counter_capture <= 1'b0;
        end else begin
            state     <= state_next;
            timer     <= timer_next;
            trial     <= trial_next;
            bias_en   <= state_next != IDLE;
            pump_en   <= state_next == ACQUIRE || state_next == TRACK;
            force_dn  <= state_next == LOOP_GAIN && !window_next[0] && window_next != 3'd6;
            force_up  <= state_next == LOOP_GAIN && window_next[0];
            hold_low  <= state_next == GAIN_LOW;
            hold_high <= state_next == GAIN_HIGH;
            hold_mid  <= state_next == BIAS || state_next == PRESET || state_next == SEARCH
                         || state_next == NEIGHBOUR || state_next == PROBE || state_next == TRIM
                         || state_next == FAIL || (state_next == LOOP_GAIN && window_next == 3'd6);
            busy      <= state_next != IDLE && state_next != TRACK && state_next != FAIL;
            cal_error <= state_next == FAIL;
            detect    <= state_next == ACQUIRE || state_next == TRACK;

            // Clear releases two cycles before the gate and holds through the
            // capture, which comes three cycles after the gate falls. In the
            // loop-gain step the gate also drops for the uncounted up window,
            // and gate and direction never change on the same edge, so each
            // change moves one bit of the pair that the div4 domain samples.
            counter_clear   <= !(measuring_next && timer_next >= settle_next - 9'd2);
            counter_gate    <= measuring_next && timer_next >= settle_next
                               && timer_next < settle_next + window_length_next && window_next != 3'd3;
            counter_down    <= window_next == 3'd2 || window_next == 3'd3 || window_next == 3'd4;
            counter_capture <= measuring_next && timer_next == length_next - 9'd2;
        end
    end

    // reference faults, cleared by a restart or 1024 cycles of held lock
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            faults    <= '0;
            ref_fault <= 1'b0;
            held      <= '0;
        end else begin
            held <= locked && held != HELD_CYCLES ? held + 10'd1 : (locked ? held : '0);
            if (restart) begin
                faults    <= '0;
                ref_fault <= 1'b0;
            end else if (fault && state != IDLE) begin
                if (faults != 3'd7) faults <= faults + 3'd1;
                if (fault_stop) ref_fault <= 1'b1;
            end else if (held == HELD_CYCLES) begin
                faults <= '0;
            end
        end
    end

endmodule
