// Taulis test-mode sequencer
// Keep the precision at 10 ps. The co-simulation reports an analog step rejected
// by more than one tick as an error, and a coarser tick delays the outputs.
`timescale 10ps/10ps

module taulis_sequencer (
    input  logic       clk_seq,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test_en,
    input  logic       start,
    input  logic       side,
    input  logic [2:0] hold_exp,
    output logic       busy,
    output logic       track_en,
    output logic       buf_en,
    output logic       pre,
    output logic       sel_p,
    output logic       sel_n
);

    // Assert reset at once, release it on clk_seq
    logic       reset_in_n;
    logic [1:0] reset_sync;
    logic       reset_n;

    assign reset_in_n = rst_n & en;

    always_ff @(negedge clk_seq or negedge reset_in_n)
        if (!reset_in_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise start and find its rising edge
    // Reset the stages high. A start that is still high when the reset is released
    // is then not a rising edge, so a read never begins without one.
    logic [2:0] start_sync;
    logic       start_rise;

    always_ff @(negedge clk_seq or negedge reset_n)
        if (!reset_n)
            start_sync <= 3'b111;
        else
            start_sync <= {start_sync[1:0], start};

    assign start_rise = start_sync[1] & ~start_sync[2];

    // Count hold cycles
    logic [6:0] count;
    logic [7:0] count_next;
    logic [7:0] hold_cycles;

    assign count_next  = {1'b0, count} + 8'd1;
    assign hold_cycles = 8'd1 << hold_exp;

    // Hold, pre-charge and select
    always_ff @(negedge clk_seq or negedge reset_n)
        if (!reset_n) begin
            track_en <= 1'b1;
            buf_en   <= 1'b0;
            pre      <= 1'b0;
            sel_p    <= 1'b0;
            sel_n    <= 1'b0;
            count    <= 7'd0;
        end else begin
            buf_en <= test_en;
            if (!test_en) begin
                track_en <= 1'b1;
                pre      <= 1'b0;
                sel_p    <= 1'b0;
                sel_n    <= 1'b0;
                count    <= 7'd0;
            end else if (track_en) begin
                if (start_rise) begin
                    track_en <= 1'b0;
                    pre      <= 1'b1;
                    count    <= 7'd0;
                end
            end else begin
                count <= count_next[6:0];
                pre   <= 1'b0;
                // A gate closes only when at least two cycles are left after the pre-charge
                if (count_next == 8'd1 && hold_cycles > 8'd2) begin
                    sel_p <= ~side;
                    sel_n <= side;
                end
                if (count_next >= hold_cycles - 8'd1) begin
                    sel_p <= 1'b0;
                    sel_n <= 1'b0;
                end
                if (count_next >= hold_cycles)
                    track_en <= 1'b1;
            end
        end

    assign busy = ~track_en;

endmodule
