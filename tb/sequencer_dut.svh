// Taulis logic block under test

logic       clk_seq = 1'b1;
logic       rst_n;
logic       en;
logic       test_en;
logic       start;
logic       side;
logic [2:0] hold_exp;
logic       cal;
logic       busy;
logic       track_en;
logic       buf_en;
logic       pre;
logic       sel_p;
logic       sel_n;
logic       zero;

taulis_logic dut (
    .clk_seq  (clk_seq),
    .rst_n    (rst_n),
    .en       (en),
    .test_en  (test_en),
    .start    (start),
    .side     (side),
    .hold_exp (hold_exp),
    .cal      (cal),
    .busy     (busy),
    .track_en (track_en),
    .buf_en   (buf_en),
    .pre      (pre),
    .sel_p    (sel_p),
    .sel_n    (sel_n),
    .zero     (zero)
);
