`timescale 1ns/1ps

// Reset test: every input held at a known value, rst_n low, and every output
// bit that is x or z counted, first with both clocks still and then running.
module tb_reset;

    logic        clk_ref = 0;
    logic        rst_n = 1;
    logic        div4 = 0;
    logic        phase_ok = 0;
    logic        bus_en = 0;
    logic        bus_we = 0;
    logic [2:0]  bus_addr = 0;
    logic [15:0] bus_wdata = 0;
    logic [15:0] bus_rdata;
    logic [4:0]  band;
    logic [5:0]  icp;
    logic [2:0]  rstep;
    logic        bias_en, pump_en, force_up, force_dn, hold_low, hold_mid, hold_high;
    logic        locked, loss, cal_error, busy;

    pll_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .div4(div4), .phase_ok(phase_ok),
        .bus_en(bus_en), .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata), .band(band), .icp(icp), .rstep(rstep), .bias_en(bias_en), .pump_en(pump_en),
        .force_up(force_up), .force_dn(force_dn), .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high), .locked(locked),
        .loss(loss), .cal_error(cal_error), .busy(busy)
    );

    function automatic int unknown_bits();
        logic [48:0] outputs;
        int count;
        outputs = {bus_rdata, band, icp, rstep, bias_en, pump_en, force_up, force_dn, hold_low, hold_mid, hold_high,
                   locked, loss, cal_error, busy};
        count = 0;
        // bit by bit, since Icarus misreads $isunknown of a concatenation
        for (int i = 0; i < 49; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    initial begin
        string report_path;
        int fd, still, running;
        if (!$value$plusargs("report=%s", report_path)) $fatal(1, "no +report");
        fd = $fopen(report_path, "w");
        if (fd == 0) $fatal(1, "cannot write %s", report_path);

        // a falling edge, so that every flop sees the reset
        #(0.5);
        rst_n = 0;
        #(10.0);
        still = unknown_bits();

        fork
            repeat (20) begin
                #(2.0) clk_ref = !clk_ref;
            end
            repeat (80) begin
                #(0.5) div4 = !div4;
            end
        join
        #(1.0);
        running = unknown_bits();

        $fdisplay(fd, "reset outputs=49 unknown_still=%0d unknown_running=%0d", still, running);
        $fdisplay(fd, "end reset");
        $fclose(fd);
        $finish;
    end

endmodule
