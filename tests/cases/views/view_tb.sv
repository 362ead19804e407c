// Taulis Verilog view as a SAR sees it
`timescale 10ps/10ps

module view_tb;

    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       rst_n = 1'b1;
    logic       test_en = 1'b0;
    logic       start = 1'b0;
    logic       side = 1'b0;
    logic [2:0] hold_exp = 3'd2;
    logic       cal = 1'b0;
    logic [6:0] plates = 7'b0101010;
    wire        vdd, vss, inp, inn, ibias;
    wire        topp, topn, atest, busy;
    wire [6:0]  botp, botn;
    int         failures = 0;
    int         busy_cycles = 0;

    assign botp = plates;
    assign botn = ~plates;

    always #250 clk = ~clk;

    taulis dut (
        .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .topp(topp), .topn(topn),
        .botp6(botp[6]), .botp5(botp[5]), .botp4(botp[4]), .botp3(botp[3]),
        .botp2(botp[2]), .botp1(botp[1]), .botp0(botp[0]),
        .botn6(botn[6]), .botn5(botn[5]), .botn4(botn[4]), .botn3(botn[3]),
        .botn2(botn[2]), .botn1(botn[1]), .botn0(botn[0]),
        .clk(clk), .en(en), .test_en(test_en), .start(start), .side(side),
        .hold_exp2(hold_exp[2]), .hold_exp1(hold_exp[1]), .hold_exp0(hold_exp[0]),
        .rst_n(rst_n), .busy(busy), .ibias(ibias), .atest(atest), .cal(cal)
    );

    task automatic expect_level(string name, logic value, logic wanted);
        if (value !== wanted) begin
            $display("FAIL: %s is %b, not %b", name, value, wanted);
            failures++;
        end
    endtask

    always @(negedge clk)
        if (busy === 1'b1)
            busy_cycles++;

    initial begin
        // Reset on a falling edge after time zero
        #1;
        en = 1'b0;
        rst_n = 1'b0;
        #1000;
        expect_level("busy in power-down", busy, 1'b0);
        expect_level("topp", topp, 1'bz);
        expect_level("topn", topn, 1'bz);
        expect_level("atest", atest, 1'bz);
        expect_level("botp6 as the SAR drives it", dut.botp6, 1'b0);
        expect_level("botn6 as the SAR drives it", dut.botn6, 1'b1);

        // Stretch one hold for 2^2 cycles
        en = 1'b1;
        rst_n = 1'b1;
        test_en = 1'b1;
        #5000 start = 1'b1;
        #6000;
        if (busy_cycles != 4) begin
            $display("FAIL: busy lasted %0d cycles, not 4", busy_cycles);
            failures++;
        end

        // Drop en in the middle of a hold
        start = 1'b0;
        #2000 start = 1'b1;
        #2000;
        expect_level("busy in a hold", busy, 1'b1);
        en = 1'b0;
        #10;
        expect_level("busy after en falls", busy, 1'b0);
        @(posedge clk) #1;
        expect_level("the sequencer's clock with en low", dut.clk_seq, 1'b0);

        // Wake with cal high, which the third sampling edge takes
        test_en = 1'b0;
        start   = 1'b0;
        cal     = 1'b1;
        en      = 1'b1;
        repeat (2) @(negedge clk);
        #1 expect_level("zero before the third edge", dut.zero, 1'b0);
        @(negedge clk) #1;
        expect_level("zero after the third edge", dut.zero, 1'b1);
        expect_level("track_en in a zero-input period", dut.track_en, 1'b0);

        // End the request, then hold cal high in test mode
        cal = 1'b0;
        @(negedge clk) #1;
        expect_level("zero after cal falls", dut.zero, 1'b0);
        cal     = 1'b1;
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        #1 expect_level("zero in test mode", dut.zero, 1'b0);
        expect_level("busy with cal high", busy, 1'b0);

        $display("view_failures = %0d", failures);
        $finish;
    end

endmodule
