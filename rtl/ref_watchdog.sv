`timescale 1ns/1ps

// Reference watchdog and period check. A marker that toggles every second
// reference cycle is synchronized into the div4 domain, and ref_lost rises when
// it has not moved for LIMIT div4 cycles. The marker's levels last 8 ns, which is
// 28 div4 cycles for the fastest ring in the tables, so LIMIT never trips on a
// running reference.
//
// The period check compares the div4 cycles of each level with those of the
// last clean level, and a level that runs more than a quarter of that plus 2
// long or short is a fault. A long level is caught while it still runs, so a
// gap in the reference is reported within two reference edges of its end,
// before the step that saw it can commit its count. Each fault flips
// fault_toggle once, and a level that has faulted (or the level after it, which
// has no clean level to compare with) raises no second fault, so one gap is one
// fault even when it also trips ref_lost. No level is compared before the first
// whole level since reset, so a reference that starts late is not a fault.
module ref_watchdog #(
    parameter int LIMIT = 64
) (
    input  logic       clk_ref,
    input  logic       ref_rst_n,
    input  logic       div4,
    input  logic       div4_rst_n,
    output logic [1:0] phase,
    output logic       ref_lost,
    output logic       fault_toggle
);

    localparam int IDLE_BITS = $clog2(LIMIT);

    logic [2:0]           marker;
    logic [IDLE_BITS-1:0] idle;
    logic [IDLE_BITS-1:0] level_last;
    logic [IDLE_BITS:0]   long_limit;
    logic [IDLE_BITS-1:0] short_limit;
    logic [IDLE_BITS:0]   short_next;
    logic                 have_last;
    logic                 armed;
    logic                 faulted;
    logic                 level_end;
    logic                 lost_now;
    logic                 past_long;
    logic                 past_short;
    logic                 too_short;
    logic                 fault;

    // marker, reference domain
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) phase <= '0;
        else            phase <= phase + 2'd1;
    end

    // The limits follow the last level one div4 cycle late, so their adders
    // have a cycle of their own. idle rises by one a cycle, so each limit is
    // passed the cycle after idle equals it, and the check within a div4 cycle
    // (500 ps in the flow) is two equality compares. In a level's first cycle
    // the limits are still the old ones, which no compare then can match.
    assign short_next = (IDLE_BITS+1)'(level_last) - (IDLE_BITS+1)'(level_last >> 2) - (IDLE_BITS+1)'(2);

    // period check, div4 domain
    assign level_end = marker[2] != marker[1];
    assign lost_now  = !level_end && idle == IDLE_BITS'(LIMIT - 1) && !ref_lost;
    assign too_short = short_limit != '0 && !past_short && idle != short_limit;
    assign fault     = !faulted && ((have_last && (past_long || (level_end && too_short)))
                                    || (armed && lost_now));

    always_ff @(posedge div4 or negedge div4_rst_n) begin
        if (!div4_rst_n) begin
            marker       <= '0;
            idle         <= '0;
            ref_lost     <= 1'b0;
            level_last   <= '0;
            long_limit   <= '0;
            short_limit  <= '0;
            past_long    <= 1'b0;
            past_short   <= 1'b0;
            have_last    <= 1'b0;
            armed        <= 1'b0;
            faulted      <= 1'b0;
            fault_toggle <= 1'b0;
        end else begin
            marker      <= {marker[1:0], phase[1]};
            long_limit  <= (IDLE_BITS+1)'(level_last) + (IDLE_BITS+1)'(level_last >> 2) + (IDLE_BITS+1)'(2);
            short_limit <= short_next[IDLE_BITS] ? '0 : short_next[IDLE_BITS-1:0];
            if (fault) fault_toggle <= !fault_toggle;

            if (level_end) begin
                idle       <= '0;
                ref_lost   <= 1'b0;
                level_last <= idle;
                past_long  <= 1'b0;
                past_short <= 1'b0;
                have_last  <= armed && !faulted && !fault;
                armed      <= 1'b1;
                faulted    <= 1'b0;
            end else begin
                if (fault) faulted <= 1'b1;
                if ((IDLE_BITS+1)'(idle) == long_limit && idle != '0) past_long <= 1'b1;
                if (idle == short_limit && idle != '0) past_short <= 1'b1;
                if (idle == IDLE_BITS'(LIMIT - 1)) ref_lost <= 1'b1;
                else                               idle <= idle + 1'b1;
            end
        end
    end

endmodule
