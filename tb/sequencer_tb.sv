// Taulis logic block testbench
`timescale 1ns/10ps

module sequencer_tb;

    localparam int RANDOM_CYCLES = 20000;
    localparam int REPORT_LIMIT = 20;

    `include "sequencer_dut.svh"

    // Clock high for 1.5 ns of 5 ns, as clk
    always begin
        #1.5 clk_seq = 1'b0;
        #3.5 clk_seq = 1'b1;
    end

    // Reference model
    int       release_edges;
    bit       model_buf_en;
    bit       reading;
    int       read_cycle;
    int       read_exp;
    bit       read_side;
    bit [3:1] start_past;
    bit       model_zero;

    function automatic int hold_length(int exponent);
        return 1 << exponent;
    endfunction

    function automatic bit resetting();
        return !(rst_n === 1'b1 && en === 1'b1);
    endfunction

    task automatic model_reset();
        release_edges = 2;
        model_buf_en  = 1'b0;
        reading       = 1'b0;
        read_cycle    = 0;
        model_zero    = 1'b0;
        // A start already high when the reset ends is not a rising edge
        start_past    = '1;
    endtask

    task automatic model_edge();
        bit rise;

        if (resetting()) begin
            model_reset();
            return;
        end
        if (release_edges > 0) begin
            release_edges--;
            return;
        end

        // A request taken in test mode is dropped
        model_zero = cal === 1'b1 && test_en !== 1'b1;

        // start reaches the state machine two edges after it is sampled
        rise = start_past[2] && !start_past[3];
        start_past = {start_past[2:1], start === 1'b1};

        model_buf_en = test_en;
        if (!test_en) begin
            reading = 1'b0;
        end else if (reading) begin
            read_cycle++;
            if (read_cycle == hold_length(read_exp))
                reading = 1'b0;
        end else if (rise) begin
            reading    = 1'b1;
            read_cycle = 0;
            read_exp   = hold_exp;
            read_side  = side;
        end
    endtask

    // Outputs in the order busy, track_en, buf_en, pre, sel_p, sel_n, zero
    function automatic bit [6:0] expected();
        bit gate;

        gate = reading && read_exp >= 2 && read_cycle >= 1
               && read_cycle <= hold_length(read_exp) - 2;
        return {reading, !reading && !model_zero, model_buf_en, reading && read_cycle == 0,
                gate && !read_side, gate && read_side, model_zero};
    endfunction

    // Checks
    int failures;
    int holds_full;
    int holds_cut;
    int busy_run;
    int run_exp;
    int zero_periods;
    string names [7] = '{"busy", "track_en", "buf_en", "pre", "sel_p", "sel_n", "zero"};

    task automatic fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("  mismatch at %0.1f ns: %s", $realtime, message);
        else if (failures == REPORT_LIMIT + 1)
            $display("  further mismatches are counted, not shown");
    endtask

    task automatic check(bit after_edge);
        bit [6:0]   want;
        logic [6:0] got;

        want = expected();
        got  = {busy, track_en, buf_en, pre, sel_p, sel_n, zero};
        for (int i = 0; i < 7; i++)
            if (got[6 - i] !== want[6 - i])
                fail($sformatf("%s is %b, model %b", names[i], got[6 - i], want[6 - i]));

        if (sel_p === 1'b1 && sel_n === 1'b1)
            fail("sel_p and sel_n are high together");
        if (busy !== 1'b1 && (sel_p !== 1'b0 || sel_n !== 1'b0))
            fail("a select is high while busy is low");
        if (zero === 1'b1 && track_en !== 1'b0)
            fail("track_en is not low in a zero-input period");

        // Count zero-input periods, and refuse one that begins in test mode. The inputs
        // have not moved since the falling edge, so test_en is the level that it sampled.
        if (after_edge && zero === 1'b1) begin
            zero_periods++;
            if (test_en === 1'b1)
                fail("a zero-input period began with test_en high");
        end

        // Measure each hold on busy alone
        if (busy === 1'b1) begin
            if (after_edge) begin
                if (busy_run == 0)
                    run_exp = hold_exp;
                busy_run++;
            end
        end else if (busy_run > 0) begin
            if (!test_en || resetting()) begin
                holds_cut++;
            end else begin
                holds_full++;
                if (busy_run != hold_length(run_exp))
                    fail($sformatf("hold of %0d cycles at k = %0d", busy_run, run_exp));
            end
            busy_run = 0;
        end
    endtask

    // Stimulus
    // Inputs change half a nanosecond after the rising edge. Each cycle checks the
    // outputs once after that change, for the asynchronous reset, and once after the
    // falling edge.
    task automatic cycles(int count);
        repeat (count) begin
            if (resetting())
                model_reset();
            #0.1 check(1'b0);

            @(negedge clk_seq);
            model_edge();
            #0.5 check(1'b1);

            @(posedge clk_seq);
            #0.5;
        end
    endtask

    task automatic wait_for_cycle(int target);
        int waited = 0;

        while (!(reading && read_cycle == target) && waited < 300) begin
            cycles(1);
            waited++;
        end
        if (waited == 300)
            fail($sformatf("hold cycle %0d never reached", target));
    endtask

    task automatic finish_read();
        int waited = 0;

        while (reading && waited < 300) begin
            cycles(1);
            waited++;
        end
        cycles(3);
    endtask

    task automatic report_case(string name, int failures_before);
        $display("%-44s %s", name, failures == failures_before ? "ok" : "FAIL");
    endtask

    task automatic read_steps(bit read_from, int exponent);
        side     = read_from;
        hold_exp = exponent;
        start    = 1'b1;
        cycles(3);
        finish_read();
        start = 1'b0;
        cycles(3);
    endtask

    task automatic read(bit read_from, int exponent);
        int previous = failures;

        read_steps(read_from, exponent);
        report_case($sformatf("read side %0d, k = %0d", read_from, exponent), previous);
    endtask

    // Compare the zero-input periods of a case with the count that it should give
    task automatic expect_zero_periods(int since, int wanted);
        if (zero_periods - since != wanted)
            fail($sformatf("%0d zero-input periods, not %0d", zero_periods - since, wanted));
    endtask

    // Hold cal high for some periods, and expect as many zero-input periods
    task automatic cal_for(int high_periods, string name);
        int previous = failures;
        int since = zero_periods;

        cal = 1'b1;
        cycles(high_periods);
        cal = 1'b0;
        cycles(4);
        expect_zero_periods(since, high_periods);
        report_case(name, previous);
    endtask

    // Run cycles until the first zero-input period, and fail unless it comes on edge wanted
    task automatic expect_first_zero(int wanted, int limit);
        int edge_count = 0;

        while (zero !== 1'b1 && edge_count < limit) begin
            cycles(1);
            edge_count++;
        end
        if (zero !== 1'b1)
            fail($sformatf("no zero-input period in %0d edges", limit));
        else if (edge_count != wanted)
            fail($sformatf("first zero-input period on edge %0d, not %0d", edge_count, wanted));
    endtask

    // Random inputs
    // cal draws from its own seed, so the other inputs follow the same sequence as before
    int seed = 20240611;
    int cal_seed = 20261221;

    function automatic bit chance(int per_mille);
        return ($unsigned($random(seed)) % 1000) < per_mille;
    endfunction

    task automatic random_cycle();
        if (chance(start ? 150 : 60))
            start = !start;
        if (chance(test_en ? 2 : 60))
            test_en = !test_en;
        if (chance(en ? 1 : 300))
            en = !en;
        if (chance(rst_n ? 1 : 300))
            rst_n = !rst_n;

        if (($unsigned($random(cal_seed)) % 1000) < (cal ? 400 : 150))
            cal = !cal;

        // side and hold_exp are static during a read
        if (!reading && chance(100)) begin
            side     = $unsigned($random(seed)) % 2;
            hold_exp = $unsigned($random(seed)) % 8;
        end

        cycles(1);
    endtask

    initial begin
        int previous;
        int periods;

        #0.5;
        $display("Taulis logic block bench, %0d random cycles", RANDOM_CYCLES);

        // Reset with the other inputs set
        previous   = failures;
        rst_n    = 1'b0;
        en       = 1'b1;
        test_en  = 1'b1;
        start    = 1'b0;
        side     = 1'b0;
        hold_exp = 3'd0;
        cal      = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        report_case("reset and release", previous);

        // Reads of every directed length on both sides
        read(0, 0);
        read(0, 1);
        read(0, 2);
        read(0, 6);
        read(0, 7);
        read(1, 0);
        read(1, 1);
        read(1, 2);
        read(1, 6);
        read(1, 7);

        // A second rise of start, seen from the fifth cycle of a hold of 8 to just after it
        for (int offset = 0; offset < 6; offset++) begin
            previous   = failures;
            side     = offset % 2;
            hold_exp = 3'd3;
            start    = 1'b1;
            wait_for_cycle(0);
            start = 1'b0;
            cycles(1 + offset);
            start = 1'b1;
            cycles(2);
            start = 1'b0;
            finish_read();
            finish_read();
            report_case($sformatf("start seen again %0d cycles into a hold", 4 + offset), previous);
        end

        // test_en falling during a hold, then a read that must work
        previous   = failures;
        side     = 1'b1;
        hold_exp = 3'd6;
        start    = 1'b1;
        wait_for_cycle(10);
        test_en = 1'b0;
        cycles(3);
        test_en = 1'b1;
        start   = 1'b0;
        cycles(3);
        report_case("test_en falling during a hold", previous);
        read(1, 2);

        // A start that rises while test_en is low does not begin a read
        previous  = failures;
        test_en = 1'b0;
        start   = 1'b1;
        cycles(4);
        test_en = 1'b1;
        cycles(8);
        start = 1'b0;
        cycles(3);
        report_case("start raised before test_en", previous);

        // en falling during a hold and during the pre-charge cycle, start kept high
        for (int target = 20; target >= 0; target -= 20) begin
            previous   = failures;
            side     = 1'b0;
            hold_exp = 3'd6;
            start    = 1'b1;
            wait_for_cycle(target);
            en = 1'b0;
            cycles(3);
            en = 1'b1;
            cycles(8);
            start = 1'b0;
            cycles(3);
            report_case($sformatf("en falling in hold cycle %0d", target), previous);
            read(0, 2);
        end

        // rst_n during a hold
        previous   = failures;
        side     = 1'b1;
        hold_exp = 3'd7;
        start    = 1'b1;
        wait_for_cycle(40);
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        start = 1'b0;
        cycles(4);
        report_case("rst_n falling during a hold", previous);
        read(1, 6);

        // cal held high while en is low and while it rises: the third edge takes it
        previous = failures;
        test_en  = 1'b0;
        start    = 1'b0;
        en       = 1'b0;
        cal      = 1'b1;
        periods  = zero_periods;
        cycles(4);
        expect_zero_periods(periods, 0);
        en = 1'b1;
        expect_first_zero(3, 8);
        cycles(2);
        cal = 1'b0;
        cycles(3);
        expect_zero_periods(periods, 3);
        report_case("cal high before en rises", previous);

        // cal pulsed for one period, then held high for six
        cal_for(1, "cal pulsed for one period");
        cal_for(6, "cal held high for six periods");

        // en falling in a zero-input period clears it at once, and the count starts again
        previous = failures;
        periods  = zero_periods;
        cal      = 1'b1;
        cycles(2);
        en = 1'b0;
        #0.1;
        if (zero !== 1'b0)
            fail("zero is still high after en fell");
        cycles(3);
        en = 1'b1;
        expect_first_zero(3, 8);
        cal = 1'b0;
        cycles(3);
        expect_zero_periods(periods, 3);
        report_case("cal across en falling", previous);

        // cal high through a test-mode read: the first edge with test_en high drops it
        previous = failures;
        periods  = zero_periods;
        cal      = 1'b1;
        cycles(2);
        test_en = 1'b1;
        cycles(4);
        read_steps(1, 6);
        read_steps(0, 2);
        cal = 1'b0;
        cycles(2);
        expect_zero_periods(periods, 2);
        report_case("cal high during a test-mode read", previous);

        // Constrained-random run
        previous = failures;
        periods  = zero_periods;
        for (int n = 1; n <= RANDOM_CYCLES; n++) begin
            random_cycle();
            if (n % 5000 == 0)
                $display("random: %0d cycles, %0d full holds and %0d cut so far, %0d mismatches",
                         n, holds_full, holds_cut, failures - previous);
        end
        report_case("constrained-random run", previous);

        $display("holds measured: %0d full, %0d cut short by test_en or reset", holds_full, holds_cut);
        $display("zero-input periods: %0d, %0d of them in the random run", zero_periods, zero_periods - periods);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
