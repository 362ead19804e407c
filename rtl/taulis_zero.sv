// Taulis zero-input sample request
// Keep the precision at 10 ps. The co-simulation reports an analog step rejected
// by more than one tick as an error, and a coarser tick delays the outputs.
`timescale 10ps/10ps

module taulis_zero (
    input  logic clk_seq,
    input  logic rst_n,
    input  logic en,
    input  logic test_en,
    input  logic cal,
    input  logic track_seq,
    output logic track_en,
    output logic zero
);

    // Count the sampling edges after en rises
    // clk_seq runs only while en is high, and its falling edge is the sampling edge. Both
    // stages clear while en or rst_n is low, and released becomes high on the second edge,
    // so the request register first takes cal on the third: the edge that the wake row
    // judges, after at least one whole track.
    logic       clear_n;
    logic [1:0] edges_seen;
    logic       released;

    assign clear_n = rst_n & en;

    always_ff @(negedge clk_seq or negedge clear_n)
        if (!clear_n)
            edges_seen <= 2'b00;
        else
            edges_seen <= {edges_seen[0], 1'b1};

    assign released = edges_seen[1];

    // Register the request on the sampling edge, 3.5 ns ahead of the track it replaces
    // test_en clears it at each edge, so test mode overrides cal as en overrides test mode.
    // A clear between edges would end a zero-input period in the middle of its track.
    always_ff @(negedge clk_seq or negedge released)
        if (!released)
            zero <= 1'b0;
        else
            zero <= cal & ~test_en;

    // A zero-input period holds the switches open for its whole track
    assign track_en = track_seq & ~zero;

endmodule
