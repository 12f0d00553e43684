`timescale 1ns/1ps

// Counts div4 edges while the gate is high, into one of two counters as the
// direction says, and hands over their difference, so one counter serves the
// band search, the gain counts and the signed loop-gain count. The div4 side
// keeps two plain incrementers rather than one up/down adder, because a 12-bit
// increment alone nearly fills the 500 ps that div4 is timed at, and the
// subtraction is done in the handover. Gate and direction are each synchronized
// into the div4 domain, and the sequencer never changes both on one edge, so
// the pair moves one bit at a time and both ends of every window move by the
// same latency. The sequencer drops the gate three reference cycles before
// capture, and both counts have been still for at least two div4 cycles when
// they are sampled here, so the capture needs no synchronizer (a datapath-only
// bound in timing). clear is a register of the reference domain and releases
// only while the gate is low.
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

    localparam int GROUP = 4;
    localparam int GROUPS = WIDTH / GROUP;

    logic [1:0]       gate_sync;
    logic [1:0]       down_sync;
    logic             count_up;
    logic             count_down;
    logic [WIDTH-1:0] edges_up;
    logic [WIDTH-1:0] edges_down;

    // Each count steps in groups of four bits, and a group steps when every bit
    // below it is one, so the longest path in a div4 cycle is a 4-bit increment
    // or a 12-input AND, not a 12-bit carry.
    function automatic logic [WIDTH-1:0] stepped(input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] below;
        stepped = value;
        for (int g = 0; g < GROUPS; g++) begin
            below = (WIDTH'(1) << (g * GROUP)) - WIDTH'(1);
            if (&(value | ~below))
                stepped[g*GROUP +: GROUP] = value[g*GROUP +: GROUP] + GROUP'(1);
        end
    endfunction

    assign count_up   = gate_sync[1] && !down_sync[1];
    assign count_down = gate_sync[1] && down_sync[1];

    // div4 domain
    always_ff @(posedge div4 or posedge clear) begin
        if (clear) begin
            gate_sync  <= '0;
            down_sync  <= '0;
            edges_up   <= '0;
            edges_down <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            down_sync <= {down_sync[0], down};
            if (count_up)   edges_up   <= stepped(edges_up);
            if (count_down) edges_down <= stepped(edges_down);
        end
    end

    // handover
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)       count <= '0;
        else if (capture) count <= edges_up - edges_down;
    end

endmodule
