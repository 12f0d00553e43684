// pll_ctrl inside the behavioural model: d_cosim takes one input and one output vector, most significant bit first
`timescale 1ps / 1ps

module pll_ctrl_cosim (
    input  logic [3:0]  control,
    output logic [24:0] status
);
    logic [15:0] bus_rdata;

    // the model never writes the register block
    pll_ctrl core (
        .clk_ref(control[3]), .rst_n(control[2]), .div4(control[1]), .phase_ok(control[0]),
        .bus_en(1'b0), .bus_we(1'b0), .bus_addr(3'd0), .bus_wdata(16'd0), .bus_rdata(bus_rdata),
        .band(status[24:20]), .icp(status[19:14]), .rstep(status[13:11]),
        .bias_en(status[10]), .pump_en(status[9]),
        .hold_low(status[8]), .hold_mid(status[7]), .hold_high(status[6]),
        .force_up(status[5]), .force_dn(status[4]),
        .locked(status[3]), .loss(status[2]), .cal_error(status[1]), .busy(status[0])
    );
endmodule
