// Taulis logic block, co-simulation wrapper
// Keep the precision at 10 ps. The co-simulation reports an analog step rejected
// by more than one tick as an error, and a coarser tick delays the outputs.
`timescale 10ps/10ps

module taulis_logic_cosim (
    input  logic [9:0] inputs,
    output logic [6:0] outputs
);

    // Read an unknown input as low. An input between the bridge's thresholds is
    // unknown, and a clock that passes 1, x, 0 would make two falling edges.
    logic [9:0] levels;

    always_comb
        for (int bit_index = 0; bit_index < 10; bit_index++)
            levels[bit_index] = (inputs[bit_index] === 1'b1);

    taulis_logic logic_block (
        .clk_seq  (levels[9]),
        .rst_n    (levels[8]),
        .en       (levels[7]),
        .test_en  (levels[6]),
        .start    (levels[5]),
        .side     (levels[4]),
        .hold_exp (levels[3:1]),
        .cal      (levels[0]),
        .busy     (outputs[6]),
        .track_en (outputs[5]),
        .buf_en   (outputs[4]),
        .pre      (outputs[3]),
        .sel_p    (outputs[2]),
        .sel_n    (outputs[1]),
        .zero     (outputs[0])
    );

endmodule
