// Test double of pll_ctrl: band echoes the control inputs so the d_cosim bit order can be checked
module pll_ctrl (
    input  logic        clk_ref, rst_n, div4, phase_ok,
    input  logic        bus_en, bus_we,
    input  logic [2:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic [2:0]  rstep,
    output logic        bias_en, pump_en, hold_low, hold_mid, hold_high,
    output logic        force_up, force_dn,
    output logic        locked, loss, cal_error, busy
);
    assign bus_rdata = 16'd0;
    assign band = {clk_ref, rst_n, div4, phase_ok, 1'b1};
    assign icp = 6'd0;
    assign rstep = 3'b101;
    assign {bias_en, pump_en, hold_low, hold_mid, hold_high} = 5'b10100;
    assign {force_up, force_dn} = 2'b01;
    assign {locked, loss, cal_error, busy} = 4'b0001;
endmodule
