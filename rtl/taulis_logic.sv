// Taulis logic block: the test-mode sequencer and the zero-input sample request,
// routed as one block
`timescale 10ps/10ps

module taulis_logic (
    input  logic       clk_seq,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test_en,
    input  logic       start,
    input  logic       side,
    input  logic [2:0] hold_exp,
    input  logic       cal,
    output logic       busy,
    output logic       track_en,
    output logic       buf_en,
    output logic       pre,
    output logic       sel_p,
    output logic       sel_n,
    output logic       zero
);

    logic track_seq;

    taulis_sequencer sequencer (
        .clk_seq  (clk_seq),
        .rst_n    (rst_n),
        .en       (en),
        .test_en  (test_en),
        .start    (start),
        .side     (side),
        .hold_exp (hold_exp),
        .busy     (busy),
        .track_en (track_seq),
        .buf_en   (buf_en),
        .pre      (pre),
        .sel_p    (sel_p),
        .sel_n    (sel_n)
    );

    taulis_zero zero_request (
        .clk_seq   (clk_seq),
        .rst_n     (rst_n),
        .en        (en),
        .test_en   (test_en),
        .cal       (cal),
        .track_seq (track_seq),
        .track_en  (track_en),
        .zero      (zero)
    );

endmodule
