`timescale 1ns/1ps

// Pump trim. The two gain counts (div4 over 128 reference cycles at mid - 0.05 V
// and mid + 0.05 V) differ by 51.2 at 4 GHz/V, so code = round(2048 / difference)
// holds code times gain at 40 uA times 4 GHz/V, up to CODE_CEILING, the highest
// code whose up and down currents still match over the control window at ss. The
// code is found bit by bit in six cycles. cal_fail is raised when the gain is not positive or the lock
// voltage projected from the counts lies outside mid +/- 0.12 V.
module pump_trim #(
    parameter logic [5:0] CODE_CEILING = 6'd26
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        low_end,
    input  logic        high_end,
    input  logic        trim_start,
    input  logic        trim_load,
    input  logic        manual_load,
    input  logic [5:0]  manual_icp,
    input  logic [11:0] count,
    output logic [11:0] count_low,
    output logic [11:0] count_high,
    output logic [5:0]  icp,
    output logic        cal_fail
);

    logic [12:0] difference;
    logic [12:0] sum;
    logic [12:0] deviation;
    logic        gain_ok;
    logic        window_ok;
    logic [5:0]  code;
    logic [2:0]  bit_index;
    logic        running;
    logic [5:0]  trial;
    logic [19:0] product;
    logic [13:0] bound;

    assign difference = {1'b0, count_high} - {1'b0, count_low};
    assign gain_ok    = count_high > count_low;

    // Projected lock voltage is mid + 0.05 V * (1024 - sum) / difference. The
    // half-window of 0.12 V fits the low supply, where the window less 10 mV
    // is 0.1225 V either side of mid. Both sides are scaled by 100 / 0.05.
    assign sum       = {1'b0, count_low} + {1'b0, count_high};
    assign deviation = sum > 13'd1024 ? sum - 13'd1024 : 13'd1024 - sum;
    assign window_ok = 17'(deviation) * 17'd5 <= 17'(difference) * 17'd12;
    assign cal_fail  = !(gain_ok && window_ok);

    // Rounding: code * difference <= 2048 + difference / 2, doubled to stay whole
    assign trial   = code | (6'b000001 << bit_index);
    assign product = 20'(trial) * 20'({difference, 1'b0});
    assign bound   = 14'd4096 + 14'(difference);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count_low  <= '0;
            count_high <= '0;
            code       <= '0;
            bit_index  <= '0;
            running    <= 1'b0;
            icp        <= '0;
        end else begin
            if (low_end)  count_low  <= count;
            if (high_end) count_high <= count;

            if (trim_start) begin
                code      <= '0;
                bit_index <= 3'd5;
                running   <= 1'b1;
            end else if (running) begin
                if (product <= 20'(bound) && trial <= CODE_CEILING) code <= trial;
                if (bit_index == 3'd0) running   <= 1'b0;
                else                   bit_index <= bit_index - 3'd1;
            end

            if (manual_load)    icp <= manual_icp;
            else if (trim_load) icp <= code == 6'd0 ? 6'd1 : code;
        end
    end

endmodule
