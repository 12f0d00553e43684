`timescale 1ns/1ps

// Lock detector. good_cycles counts consecutive cycles of phase_ok and stops at
// 31, and the 32nd raises locked. Once locked, phase_ok low in 4 of the last 8
// cycles drops it, pulses dropped and starts the count again. A reference fault
// (clear) starts the count again and drops locked the same way. rst_n also comes
// from the reference watchdog, which clears the count and locked without a
// reference edge.
module lock_detector (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic enable,
    input  logic clear,
    input  logic phase_ok,
    output logic locked,
    output logic dropped
);

    localparam int LOCK_CYCLES = 32;
    localparam int DROP_MISSES = 4;

    logic [4:0] good_cycles;
    logic [6:0] history;
    logic [7:0] window;
    logic [3:0] misses;

    assign window = {history, phase_ok};

    always_comb begin
        misses = '0;
        for (int i = 0; i < 8; i++) misses = misses + {3'b000, ~window[i]};
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            good_cycles <= '0;
            history     <= '0;
            locked      <= 1'b0;
            dropped     <= 1'b0;
        end else if (!enable) begin
            good_cycles <= '0;
            history     <= '0;
            locked      <= 1'b0;
            dropped     <= 1'b0;
        end else if (clear) begin
            good_cycles <= '0;
            history     <= '0;
            locked      <= 1'b0;
            dropped     <= locked;
        end else begin
            history <= window[6:0];
            dropped <= 1'b0;
            if (!phase_ok)
                good_cycles <= '0;
            else if (good_cycles != 5'(LOCK_CYCLES - 1))
                good_cycles <= good_cycles + 1'b1;

            if (locked && misses >= 4'(DROP_MISSES)) begin
                good_cycles <= '0;
                locked      <= 1'b0;
                dropped     <= 1'b1;
            end else if (!locked && phase_ok && good_cycles == 5'(LOCK_CYCLES - 1)) begin
                locked <= 1'b1;
            end
        end
    end

endmodule
