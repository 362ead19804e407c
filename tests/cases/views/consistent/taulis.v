// Small macro, Verilog view
module taulis (
    inout  wire vdd,
    inout  wire vss,
    input  wire inp,
    output wire topp,
    inout  wire botp0,
    input  wire clk,
    output wire busy,
    input  wire cal
);
endmodule
