// Taulis sequencer co-simulation wrapper
// Keep the precision at 10 ps. The co-simulation reports an analog step rejected
// by more than one tick as an error, and a coarser tick delays the outputs.
`timescale 10ps/10ps

module taulis_sequencer_cosim (
    input  logic [8:0] inputs,
    output logic [5:0] outputs
);

    // Read an unknown input as low. An input between the bridge's thresholds is
    // unknown, and a clock that passes 1, x, 0 would make two falling edges.
    logic [8:0] levels;

    always_comb
        for (int bit_index = 0; bit_index < 9; bit_index++)
            levels[bit_index] = (inputs[bit_index] === 1'b1);

    taulis_sequencer sequencer (
        .clk_seq  (levels[8]),
        .rst_n    (levels[7]),
        .en       (levels[6]),
        .test_en  (levels[5]),
        .start    (levels[4]),
        .side     (levels[3]),
        .hold_exp (levels[2:0]),
        .busy     (outputs[5]),
        .track_en (outputs[4]),
        .buf_en   (outputs[3]),
        .pre      (outputs[2]),
        .sel_p    (outputs[1]),
        .sel_n    (outputs[0])
    );

endmodule
