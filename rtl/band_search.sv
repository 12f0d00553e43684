`timescale 1ns/1ps

// Binary band search, MSB first. Each trial sets one more bit, and the bit is
// kept while the ring still runs faster than 4.0 GHz (a count above 64 over 16
// reference cycles), since a higher code is a slower ring. The code left is the
// slowest band still fast, and the neighbour step counts the next code up
// (saturating at 31) and keeps whichever count lies nearer 64.
module band_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        begin_search,
    input  logic        trial_end,
    input  logic        neighbour_end,
    input  logic        manual_load,
    input  logic [4:0]  manual_band,
    input  logic [11:0] count,
    output logic [4:0]  band
);

    localparam logic [11:0] TARGET = 12'd64;

    logic [4:0]  code;
    logic [2:0]  bit_index;
    logic        kept_any;
    logic [11:0] count_kept;
    logic [11:0] count_last;
    logic        keep;
    logic [4:0]  code_next;
    logic        kept_next;
    logic [4:0]  upper;
    logic [11:0] count_lower;
    logic [11:0] count_upper;
    logic [11:0] miss_lower;
    logic [11:0] miss_upper;

    function automatic logic [11:0] distance(input logic [11:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    // trial decision
    assign keep      = count > TARGET;
    assign code_next = keep ? band : code;
    assign kept_next = kept_any | keep;
    assign upper     = code_next == 5'd31 ? 5'd31 : code_next + 5'd1;

    // Neighbour pair. With no bit kept, code 0 was never counted, so the neighbour
    // step counts code 0 and code 1 keeps the count of the last trial.
    always_comb begin
        if (kept_any) begin
            count_lower = count_kept;
            count_upper = count;
        end else begin
            count_lower = count;
            count_upper = count_last;
        end
        miss_lower = distance(count_lower);
        miss_upper = distance(count_upper);
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band       <= 5'b10000;
            code       <= '0;
            bit_index  <= 3'd4;
            kept_any   <= 1'b0;
            count_kept <= '0;
            count_last <= '0;
        end else if (begin_search) begin
            band       <= 5'b10000;
            code       <= '0;
            bit_index  <= 3'd4;
            kept_any   <= 1'b0;
            count_kept <= '0;
            count_last <= '0;
        end else if (manual_load) begin
            band <= manual_band;
            code <= manual_band;
        end else if (trial_end) begin
            code       <= code_next;
            kept_any   <= kept_next;
            count_last <= count;
            if (keep) count_kept <= count;
            if (bit_index != 3'd0) begin
                bit_index <= bit_index - 3'd1;
                band      <= code_next | (5'b00001 << (bit_index - 3'd1));
            end else begin
                band <= kept_next ? upper : 5'd0;
            end
        end else if (neighbour_end) begin
            if (miss_upper < miss_lower) band <= kept_any ? band : 5'd1;
            else                         band <= code;
        end
    end

endmodule
