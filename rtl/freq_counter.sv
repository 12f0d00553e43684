`timescale 1ns/1ps

// Counts div4 edges while the gate is high, up or down as the direction says, so
// one counter serves the band search, the gain counts and the signed loop-gain
// count. Gate and direction are each synchronized into the div4 domain, and the
// sequencer never changes both on one edge, so the pair moves one bit at a time
// and both ends of every window move by the same latency. The sequencer drops
// the gate three reference cycles before capture, and the count has been still
// for at least two div4 cycles when it is sampled here, so the capture needs no
// synchronizer (a datapath-only bound in timing). clear is a register of the
// reference domain and releases only while the gate is low.
module freq_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             div4,
    input  logic             clear,
    input  logic             gate,
    input  logic             down,
    input  logic             capture,
    output logic [WIDTH-1:0] count
);

    logic [1:0]       gate_sync;
    logic [1:0]       down_sync;
    logic [WIDTH-1:0] edges;

    // div4 domain
    always_ff @(posedge div4 or posedge clear) begin
        if (clear) begin
            gate_sync <= '0;
            down_sync <= '0;
            edges     <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            down_sync <= {down_sync[0], down};
            if (gate_sync[1]) edges <= down_sync[1] ? edges - 1'b1 : edges + 1'b1;
        end
    end

    // handover
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)       count <= '0;
        else if (capture) count <= edges;
    end

endmodule
