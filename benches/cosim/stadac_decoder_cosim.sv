// Decoder with one input and one output vector, as d_cosim needs.
`timescale 1ns / 1ps

module stadac_decoder_cosim (
    input  wire [9:0]  in,    // {clk, pd, d[7:0]}
    output wire [19:0] out    // t[19:0]
);

    stadac_decoder decoder (
        .clk (in[9]),
        .pd  (in[8]),
        .d   (in[7:0]),
        .t   (out)
    );

endmodule
