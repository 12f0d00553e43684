`timescale 1ns/1ps

// Pump and filter trim on the loop gain. The two gain counts (div4 over 64
// reference cycles at mid - 0.05 V and mid + 0.05 V) give the oscillator gain
// G = count_high - count_low. The loop-gain count M, taken with the pump forced
// at PROBE_CODE, the filter floating and its resistor at step 0, is Kvco x I x R
// times a fixed time, so the code that holds Kvco x I x R at its target is
// round(TRIM_PRODUCT / M). The ceiling on I x R at step 0 is found bit by bit
// first. Where the rounded code passes it, the filter's resistor takes the
// smallest step s (R = R0 x 14 / (14 - s)) whose code round(TRIM_PRODUCT x
// (14 - s) / (14 M)) fits under it, and that code is then found bit by bit.
// cal_fail is raised when the gain or M is not positive, or when the lock
// voltage projected from the gain counts lies outside mid +/- 0.12 V.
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
    input  logic [2:0]  manual_rstep,
    input  logic [11:0] count,
    output logic [11:0] count_low,
    output logic [11:0] count_high,
    output logic [11:0] loop_gain,
    output logic [5:0]  ceiling,
    output logic [5:0]  icp,
    output logic [2:0]  rstep,
    output logic        cal_fail
);

    // The ceiling keeps I x R at the chosen code at or under 60 mV, where the
    // pump's up and down currents still match over the control window. With
    // I14 x R = 0.028597 V x M / G, that is c x M <= 29.37 x G, which we hold in
    // whole numbers as 4 x c x M <= 117 x G.
    localparam logic [7:0] CEILING_RATIO = 8'd117;

    // R at step s is R0 x STEP_SHARES / (STEP_SHARES - s): the filter's branches
    // are binary in conductance, with half of 1 / R0 always in.
    localparam int STEP_SHARES = 14;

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
    logic        coding;
    logic        picking;
    logic [2:0]  step;
    logic [2:0]  step_fit;
    logic [4:0]  shares;
    logic [22:0] fit_bound;
    logic [5:0]  trial;
    logic [22:0] round_product;
    logic [22:0] round_bound;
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

    // Rounding at step s: c x M x 14 <= TRIM_PRODUCT x (14 - s) + 7 M, doubled
    // to stay whole. At step 0 it is c x M <= TRIM_PRODUCT + M / 2.
    assign shares          = 5'(STEP_SHARES) - {2'b00, step};
    assign trial           = 6'b000001 << bit_index;
    assign round_product   = 23'(rounded | trial) * 23'(magnitude) * 23'(2 * STEP_SHARES);
    assign round_bound     = 23'({TRIM_PRODUCT, 1'b0}) * 23'(shares) + 23'(magnitude) * 23'(STEP_SHARES);
    assign ceiling_product = 20'(ceiling | trial) * 20'({magnitude, 2'b00});
    assign ceiling_bound   = 21'(CEILING_RATIO) * 21'(difference);
    assign code            = rounded < ceiling ? rounded : ceiling;

    // Smallest step whose rounded code passes the ceiling, 2 TRIM_PRODUCT (14 - s)
    // <= (2 ceiling + 1) x 14 M, or the last step where none does
    assign fit_bound = 23'({ceiling, 1'b1}) * 23'(magnitude) * 23'(STEP_SHARES);
    always_comb begin
        step_fit = 3'd7;
        for (int s = 7; s >= 0; s--)
            if (23'({TRIM_PRODUCT, 1'b0}) * 23'(STEP_SHARES - s) <= fit_bound) step_fit = 3'(s);
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count_low  <= '0;
            count_high <= '0;
            loop_gain  <= '0;
            rounded    <= '0;
            ceiling    <= '0;
            bit_index  <= '0;
            running    <= 1'b0;
            coding     <= 1'b0;
            picking    <= 1'b0;
            step       <= '0;
            icp        <= '0;
            rstep      <= '0;
        end else begin
            if (low_end)  count_low  <= count;
            if (high_end) count_high <= count;
            if (loop_end) loop_gain  <= count;

            // ceiling, then the step, then the code at that step
            if (trim_start) begin
                rounded   <= '0;
                ceiling   <= '0;
                step      <= '0;
                bit_index <= 3'd5;
                running   <= 1'b1;
                coding    <= 1'b0;
                picking   <= 1'b0;
            end else if (running) begin
                if (coding) begin
                    if (round_product <= round_bound) rounded <= rounded | trial;
                end else begin
                    if (21'(ceiling_product) <= ceiling_bound) ceiling <= ceiling | trial;
                end
                if (bit_index != 3'd0)  bit_index <= bit_index - 3'd1;
                else if (coding)        running   <= 1'b0;
                else begin
                    running <= 1'b0;
                    picking <= 1'b1;
                end
            end else if (picking) begin
                step      <= step_fit;
                picking   <= 1'b0;
                coding    <= 1'b1;
                running   <= 1'b1;
                bit_index <= 3'd5;
            end

            if (manual_load) begin
                icp   <= manual_icp;
                rstep <= manual_rstep;
            end else if (trim_load) begin
                icp   <= code == 6'd0 ? 6'd1 : code;
                rstep <= step;
            end else if (probe_load) begin
                icp   <= PROBE_CODE;
                rstep <= '0;
            end
        end
    end

endmodule
