`timescale 1ns/1ps

// Counter for a fast clock. It steps in groups of four bits, and a group steps
// when every group below it reads all ones. Each of those flags is a register
// set on the step that brings its group to all ones, so the longest path in a
// cycle is a 4-bit increment under an AND of registers. Synthesis otherwise
// builds the carry as one chain through all the bits, which missed 500 ps.
module group_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             clear,
    input  logic             enable,
    output logic [WIDTH-1:0] value
);

    localparam int GROUP  = 4;
    localparam int GROUPS = WIDTH / GROUP;

    logic [GROUPS-1:0] full;
    logic [GROUPS-1:0] step;

    always_comb begin
        for (int g = 0; g < GROUPS; g++)
            step[g] = enable && &(full | ~((GROUPS'(1) << g) - GROUPS'(1)));
    end

    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            value <= '0;
            full  <= '0;
        end else begin
            for (int g = 0; g < GROUPS; g++) begin
                if (step[g]) begin
                    value[g*GROUP +: GROUP] <= value[g*GROUP +: GROUP] + GROUP'(1);
                    full[g]                 <= value[g*GROUP +: GROUP] == GROUP'(2**GROUP - 2);
                end
            end
        end
    end

endmodule
