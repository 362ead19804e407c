// Taulis macro, Verilog view
`timescale 10ps/10ps

module taulis (
    inout  wire vdd,
    inout  wire vss,
    input  wire inp,
    input  wire inn,
    output wire topp,
    output wire topn,
    inout  wire botp6,
    inout  wire botp5,
    inout  wire botp4,
    inout  wire botp3,
    inout  wire botp2,
    inout  wire botp1,
    inout  wire botp0,
    inout  wire botn6,
    inout  wire botn5,
    inout  wire botn4,
    inout  wire botn3,
    inout  wire botn2,
    inout  wire botn1,
    inout  wire botn0,
    input  wire clk,
    input  wire en,
    input  wire test_en,
    input  wire start,
    input  wire side,
    input  wire hold_exp2,
    input  wire hold_exp1,
    input  wire hold_exp0,
    input  wire rst_n,
    output wire busy,
    input  wire ibias,
    output wire atest,
    input  wire cal
);

    // Gate the clock with en, as the driver's NAND and buffer do
    wire clk_seq;

    assign clk_seq = clk & en;

    // Leave the driver's and the buffer's controls unloaded, and the analog ports undriven
    wire track_en;
    wire buf_en;
    wire pre;
    wire sel_p;
    wire sel_n;
    wire zero;

    taulis_logic logic_block (
        .clk_seq  (clk_seq),
        .rst_n    (rst_n),
        .en       (en),
        .test_en  (test_en),
        .start    (start),
        .side     (side),
        .hold_exp ({hold_exp2, hold_exp1, hold_exp0}),
        .cal      (cal),
        .busy     (busy),
        .track_en (track_en),
        .buf_en   (buf_en),
        .pre      (pre),
        .sel_p    (sel_p),
        .sel_n    (sel_n),
        .zero     (zero)
    );

endmodule
