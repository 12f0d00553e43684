`timescale 1ns/1ps

// Start-up sequencer. It walks bias, preset, band search, neighbour, both gain
// counts, trim and acquisition on a step timer, then enables the lock detector.
// Every output is registered from the next state and timer, so each step's
// outputs change on its first edge and nothing glitches into the analog blocks
// or the div4 domain. Manual mode goes from the preset straight to acquisition.
module ctrl_sequencer (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic restart,
    input  logic manual,
    input  logic cal_fail,
    output logic [3:0] state,
    output logic bias_en,
    output logic pump_en,
    output logic hold_low,
    output logic hold_mid,
    output logic hold_high,
    output logic busy,
    output logic cal_error,
    output logic track,
    output logic counter_clear,
    output logic counter_gate,
    output logic counter_capture,
    output logic begin_search,
    output logic trial_end,
    output logic neighbour_end,
    output logic low_end,
    output logic high_end,
    output logic trim_start,
    output logic trim_load,
    output logic manual_load
);

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] PRESET    = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] NEIGHBOUR = 4'd4;
    localparam logic [3:0] GAIN_LOW  = 4'd5;
    localparam logic [3:0] GAIN_HIGH = 4'd6;
    localparam logic [3:0] TRIM      = 4'd7;
    localparam logic [3:0] ACQUIRE   = 4'd8;
    localparam logic [3:0] TRACK     = 4'd9;
    localparam logic [3:0] FAIL      = 4'd10;

    // step lengths in reference cycles
    localparam logic [7:0] BIAS_CYCLES    = 8'd16;
    localparam logic [7:0] PRESET_CYCLES  = 8'd32;
    localparam logic [7:0] SHORT_SETTLE   = 8'd4;
    localparam logic [7:0] SHORT_WINDOW   = 8'd16;
    localparam logic [7:0] LONG_SETTLE    = 8'd16;
    localparam logic [7:0] LONG_WINDOW    = 8'd128;
    localparam logic [7:0] DRAIN          = 8'd4;
    localparam logic [7:0] TRIM_SETTLE    = 8'd16;
    localparam logic [7:0] TRIM_CYCLES    = 8'd24;
    localparam logic [7:0] ACQUIRE_CYCLES = 8'd230;
    localparam logic [2:0] TRIALS         = 3'd5;

    logic [7:0] timer;
    logic [2:0] trial;
    logic [3:0] state_next;
    logic [7:0] timer_next;
    logic [2:0] trial_next;
    logic [7:0] length;
    logic       step_end;
    logic       measuring_next;
    logic [7:0] settle_next;
    logic [7:0] window_next;
    logic [7:0] length_next;

    function automatic logic [7:0] step_settle(input logic [3:0] step);
        case (step)
            SEARCH, NEIGHBOUR:   return SHORT_SETTLE;
            GAIN_LOW, GAIN_HIGH: return LONG_SETTLE;
            default:             return 8'd0;
        endcase
    endfunction

    function automatic logic [7:0] step_window(input logic [3:0] step);
        case (step)
            SEARCH, NEIGHBOUR:   return SHORT_WINDOW;
            GAIN_LOW, GAIN_HIGH: return LONG_WINDOW;
            default:             return 8'd0;
        endcase
    endfunction

    function automatic logic [7:0] step_length(input logic [3:0] step);
        case (step)
            IDLE:                return 8'd1;
            BIAS:                return BIAS_CYCLES;
            PRESET:              return PRESET_CYCLES;
            SEARCH, NEIGHBOUR,
            GAIN_LOW, GAIN_HIGH: return step_settle(step) + step_window(step) + DRAIN;
            TRIM:                return TRIM_CYCLES;
            ACQUIRE:             return ACQUIRE_CYCLES;
            default:             return 8'd0;
        endcase
    endfunction

    assign length   = step_length(state);
    assign step_end = length != 8'd0 && timer == length - 8'd1;

    // step pulses to the search and the trim
    assign begin_search  = restart || state == IDLE;
    assign trial_end     = !restart && state == SEARCH && step_end;
    assign neighbour_end = !restart && state == NEIGHBOUR && step_end;
    assign low_end       = !restart && state == GAIN_LOW && step_end;
    assign high_end      = !restart && state == GAIN_HIGH && step_end;
    assign trim_start    = !restart && state == TRIM && timer == TRIM_SETTLE - 8'd1;
    assign trim_load     = !restart && state == TRIM && step_end && !cal_fail;
    assign manual_load   = !restart && state == PRESET && step_end && manual;

    // next step
    always_comb begin
        state_next = state;
        timer_next = timer + 8'd1;
        trial_next = trial;
        if (restart) begin
            state_next = BIAS;
            timer_next = '0;
            trial_next = '0;
        end else if (state == TRACK || state == FAIL) begin
            timer_next = timer;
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
                GAIN_HIGH: state_next = TRIM;
                TRIM:      state_next = cal_fail ? FAIL : ACQUIRE;
                ACQUIRE:   state_next = TRACK;
                default:   state_next = FAIL;
            endcase
        end
    end

    // counter window of the next cycle
    assign settle_next    = step_settle(state_next);
    assign window_next    = step_window(state_next);
    assign length_next    = step_length(state_next);
    assign measuring_next = window_next != 8'd0;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            timer           <= '0;
            trial           <= '0;
            bias_en         <= 1'b0;
            pump_en         <= 1'b0;
            hold_low        <= 1'b0;
            hold_mid        <= 1'b0;
            hold_high       <= 1'b0;
            busy            <= 1'b0;
            cal_error       <= 1'b0;
            track           <= 1'b0;
            counter_clear   <= 1'b1;
            counter_gate    <= 1'b0;
            counter_capture <= 1'b0;
        end else begin
            state     <= state_next;
            timer     <= timer_next;
            trial     <= trial_next;
            bias_en   <= state_next != IDLE;
            pump_en   <= state_next == ACQUIRE || state_next == TRACK;
            hold_low  <= state_next == GAIN_LOW;
            hold_high <= state_next == GAIN_HIGH;
            hold_mid  <= state_next == BIAS || state_next == PRESET || state_next == SEARCH
                         || state_next == NEIGHBOUR || state_next == TRIM || state_next == FAIL;
            busy      <= state_next != IDLE && state_next != TRACK && state_next != FAIL;
            cal_error <= state_next == FAIL;
            track     <= state_next == TRACK;

            // Clear releases two cycles before the gate and holds through the
            // capture, which comes three cycles after the gate falls.
            counter_clear   <= !(measuring_next && timer_next >= settle_next - 8'd2);
            counter_gate    <= measuring_next && timer_next >= settle_next
                               && timer_next < settle_next + window_next;
            counter_capture <= measuring_next && timer_next == length_next - 8'd2;
        end
    end

endmodule
