`timescale 1ns/1ps

// A toggle from another domain through two flops, and one pulse here for each
// change. The source toggles at most once in two levels of the watchdog's
// marker (four reference cycles), so no change is lost whatever the ratio of
// the clocks.
module toggle_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic toggle,
    output logic pulse
);

    logic [2:0] stages;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stages <= '0;
        else        stages <= {stages[1:0], toggle};
    end

    assign pulse = stages[2] != stages[1];

endmodule
