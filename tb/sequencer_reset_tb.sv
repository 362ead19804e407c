// Taulis logic block reset test
`timescale 1ns/10ps

module sequencer_reset_tb;

    `include "sequencer_dut.svh"

    always begin
        #1.5 clk_seq = 1'b0;
        #3.5 clk_seq = 1'b1;
    end

    int unknown_bits;

    // Count unknown outputs twice a cycle
    task automatic sample(string phase, int count);
        logic [6:0] outputs;
        int         found = 0;

        repeat (2 * count) begin
            #0.1;
            outputs = {busy, track_en, buf_en, pre, sel_p, sel_n, zero};
            for (int i = 0; i < 7; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    found++;
            #2.4;
        end
        unknown_bits += found;
        $display("%-36s %0d unknown output bits", phase, found);
    endtask

    initial begin
        // Set every input with the reset asserted, before the first clock edge
        #0.2;
        rst_n    = 1'b0;
        en       = 1'b1;
        test_en  = 1'b1;
        start    = 1'b1;
        side     = 1'b1;
        hold_exp = 3'd7;
        cal      = 1'b1;
        sample("rst_n low from power-up", 8);

        rst_n = 1'b1;
        sample("rst_n released", 8);

        // Let the request through, then reset it
        test_en = 1'b0;
        sample("test_en low, cal high", 8);

        en = 1'b0;
        sample("en low, rst_n high", 8);

        en = 1'b1;
        sample("en released", 8);

        rst_n = 1'b0;
        sample("rst_n low, cal high", 8);

        $display("reset_unknown_bits = %0d", unknown_bits);
        if (unknown_bits > 0)
            $display("FAIL: unknown outputs after reset");
        $finish;
    end

endmodule
