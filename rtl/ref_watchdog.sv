`timescale 1ns/1ps

// Reference watchdog. A marker that toggles every second reference cycle is
// synchronized into the div4 domain, and ref_lost rises when it has not moved
// for LIMIT div4 cycles. The marker's levels last 8 ns, which is 28 div4 cycles
// for the fastest ring in the tables, so LIMIT never trips on a running reference.
module ref_watchdog #(
    parameter int LIMIT = 64
) (
    input  logic clk_ref,
    input  logic ref_rst_n,
    input  logic div4,
    input  logic div4_rst_n,
    output logic ref_lost
);

    localparam int IDLE_BITS = $clog2(LIMIT);

    logic [1:0] phase;
    logic [2:0] marker;
    logic [IDLE_BITS-1:0] idle;

    // marker, reference domain
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) phase <= '0;
        else            phase <= phase + 2'd1;
    end

    // idle count, div4 domain
    always_ff @(posedge div4 or negedge div4_rst_n) begin
        if (!div4_rst_n) begin
            marker   <= '0;
            idle     <= '0;
            ref_lost <= 1'b0;
        end else begin
            marker <= {marker[1:0], phase[1]};
            if (marker[2] != marker[1]) begin
                idle     <= '0;
                ref_lost <= 1'b0;
            end else if (idle == IDLE_BITS'(LIMIT - 1)) begin
                ref_lost <= 1'b1;
            end else begin
                idle <= idle + 1'b1;
            end
        end
    end

endmodule
