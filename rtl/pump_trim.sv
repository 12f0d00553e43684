`timescale 1ns/1ps

// Pump trim on the loop gain. The two gain counts (div4 over 64 reference cycles
// at mid - 0.05 V and mid + 0.05 V) give the oscillator gain G = count_high -
// count_low. The loop-gain count M, taken with the pump forced at PROBE_CODE and
// the filter floating, is Kvco x I x R times a fixed time, so the code that holds
// Kvco x I x R at its target is round(TRIM_PRODUCT / M). The code is the lesser
// of that and the ceiling on I x R, and at least 1. Both are found bit by bit in
// six cycles. cal_fail is raised when the gain or M is not positive, or when the
// lock voltage projected from the gain counts lies outside mid +/- 0.12 V.
module pump_trim #(
    parameter logic [5:0]  PROBE_CODE   = 6'd14,
    parameter logic [11:0] TRIM_PRODUCT = 12'd1359
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        low_end,
    input  logic        high_end,
    input  logic        loop_end,
    input  logic        probe_load,
    input  logic        trim_start,
    input  logic        trim_load,
    input  logic        manual_load,
    input  logic [5:0]  manual_icp,
    input  logic [11:0] count,
    output logic [11:0] count_low,
    output logic [11:0] count_high,
    output logic [11:0] loop_gain,
    output logic [5:0]  ceiling,
    output logic [5:0]  icp,
    output logic        cal_fail
);

    // The ceiling keeps I x R at the chosen code at or under 60 mV, where the
    // pump's up and down currents still match over the control window. With
    // I14 x R = 0.028597 V x M / G, that is c x M <= 29.37 x G, which we hold in
    // whole numbers as 4 x c x M <= 117 x G.
    localparam logic [7:0] CEILING_RATIO = 8'd117;

    logic [12:0] difference;
    logic [12:0] sum;
    logic [12:0] deviation;
    logic [11:0] magnitude;
    logic        gain_ok;
    logic        window_ok;
    logic        loop_ok;
    logic [5:0]  rounded;
    logic [2:0]  bit_index;
    logic        running;
    logic [5:0]  trial;
    logic [18:0] round_product;
    logic [12:0] round_bound;
    logic [19:0] ceiling_product;
    logic [20:0] ceiling_bound;
    logic [5:0]  code;

    assign difference = {1'b0, count_high} - {1'b0, count_low};
    assign gain_ok    = count_high > count_low;
    assign loop_ok    = !loop_gain[11] && loop_gain != 12'd0;
    assign magnitude  = loop_ok ? loop_gain : '0;

    // Projected lock voltage is mid + 0.05 V * (512 - sum) / difference, since 256
    // is the count of 4.0 GHz over 64 cycles. The half-window of 0.12 V fits the
    // low supply, where the window less 10 mV is 0.1225 V either side of mid.
    // Both sides are scaled by 100 / 0.05.
    assign sum       = {1'b0, count_low} + {1'b0, count_high};
    assign deviation = sum > 13'd512 ? sum - 13'd512 : 13'd512 - sum;
    assign window_ok = 17'(deviation) * 17'd5 <= 17'(difference) * 17'd12;
    assign cal_fail  = !(gain_ok && window_ok && loop_ok);

    // Rounding: c x M <= TRIM_PRODUCT + M / 2, doubled to stay whole
    assign trial           = 6'b000001 << bit_index;
    assign round_product   = 19'(rounded | trial) * 19'({magnitude, 1'b0});
    assign round_bound     = {TRIM_PRODUCT, 1'b0} + {1'b0, magnitude};
    assign ceiling_product = 20'(ceiling | trial) * 20'({magnitude, 2'b00});
    assign ceiling_bound   = 21'(CEILING_RATIO) * 21'(difference);
    assign code            = rounded < ceiling ? rounded : ceiling;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count_low  <= '0;
            count_high <= '0;
            loop_gain  <= '0;
            rounded    <= '0;
            ceiling    <= '0;
            bit_index  <= '0;
            running    <= 1'b0;
            icp        <= '0;
        end else begin
            if (low_end)  count_low  <= count;
            if (high_end) count_high <= count;
            if (loop_end) loop_gain  <= count;

            if (trim_start) begin
                rounded   <= '0;
                ceiling   <= '0;
                bit_index <= 3'd5;
                running   <= 1'b1;
            end else if (running) begin
                if (round_product <= 19'(round_bound)) rounded <= rounded | trial;
                if (21'(ceiling_product) <= ceiling_bound) ceiling <= ceiling | trial;
                if (bit_index == 3'd0) running   <= 1'b0;
                else                   bit_index <= bit_index - 3'd1;
            end

            if (manual_load)     icp <= manual_icp;
            else if (trim_load)  icp <= code == 6'd0 ? 6'd1 : code;
            else if (probe_load) icp <= PROBE_CODE;
        end
    end

endmodule
