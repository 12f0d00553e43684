`timescale 1ns/1ps

// Register block on the reference clock. One access per cycle while bus_en is
// high, and read data is registered and holds until the next read. The loss
// output follows ref_lost at once, because no reference edge comes while the
// reference is stopped, and the sticky bit takes it over on the first edge
// after the reference returns, while the watchdog's clear is still releasing.
// Both count only after the first lock since reset or restart, so a reference
// that is late or absent at start-up leaves loss clear.
module ctrl_registers (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        bus_en,
    input  logic        bus_we,
    input  logic [2:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    input  logic        locked,
    input  logic        cal_error,
    input  logic        busy,
    input  logic        ref_fault,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic [5:0]  icp,
    input  logic [2:0]  rstep,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [11:0] loop_gain,
    input  logic [2:0]  faults,
    input  logic [5:0]  ceiling,
    input  logic        lock_dropped,
    input  logic        lock_cleared,
    input  logic        ref_lost,
    output logic        restart,
    output logic        manual,
    output logic [4:0]  manual_band,
    output logic [5:0]  manual_icp,
    output logic [2:0]  manual_rstep,
    output logic        loss
);

    localparam logic [2:0] CONTROL   = 3'd0;
    localparam logic [2:0] MANUAL    = 3'd1;
    localparam logic [2:0] STATUS    = 3'd2;
    localparam logic [2:0] TRIM      = 3'd3;
    localparam logic [2:0] GAIN_LOW  = 3'd4;
    localparam logic [2:0] GAIN_HIGH = 3'd5;
    localparam logic [2:0] LOOP_GAIN = 3'd6;
    localparam logic [2:0] FAULTS    = 3'd7;

    logic        write;
    logic        clear_loss;
    logic [15:0] read_value;
    logic        loss_sticky;
    logic        was_locked;
    logic        unused_write_bits;

    assign write      = bus_en && bus_we;
    assign clear_loss = write && bus_addr == STATUS && bus_wdata[1];
    assign unused_write_bits = ^bus_wdata[15:14];

    // writable fields
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            restart     <= 1'b0;
            manual      <= 1'b0;
            manual_band <= '0;
            manual_icp  <= '0;
            manual_rstep <= '0;
        end else begin
            restart <= write && bus_addr == CONTROL && bus_wdata[0];
            if (write && bus_addr == CONTROL) manual <= bus_wdata[1];
            if (write && bus_addr == MANUAL) begin
                manual_band  <= bus_wdata[4:0];
                manual_rstep <= bus_wdata[7:5];
                manual_icp   <= bus_wdata[13:8];
            end
        end
    end

    // sticky loss of lock
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            was_locked  <= 1'b0;
            loss_sticky <= 1'b0;
        end else begin
            if (restart)     was_locked <= 1'b0;
            else if (locked) was_locked <= 1'b1;

            if ((lock_dropped || lock_cleared) && was_locked) loss_sticky <= 1'b1;
            else if (clear_loss)                               loss_sticky <= 1'b0;
        end
    end

    assign loss = loss_sticky || (ref_lost && was_locked);

    // read back
    always_comb begin
        case (bus_addr)
            CONTROL:   read_value = {14'd0, manual, 1'b0};
            MANUAL:    read_value = {2'd0, manual_icp, manual_rstep, manual_band};
            STATUS:    read_value = {4'd0, state, 3'd0, ref_fault, busy, cal_error, loss, locked};
            TRIM:      read_value = {2'd0, icp, rstep, band};
            GAIN_LOW:  read_value = {4'd0, count_low};
            GAIN_HIGH: read_value = {4'd0, count_high};
            LOOP_GAIN: read_value = {{4{loop_gain[11]}}, loop_gain};
            FAULTS:    read_value = {2'd0, ceiling, 5'd0, faults};
            default:   read_value = '0;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)                 bus_rdata <= '0;
        else if (bus_en && !bus_we) bus_rdata <= read_value;
    end

endmodule
