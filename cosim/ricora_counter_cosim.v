// Ricora counter co-simulation wrapper
//
// vlnggen reorders ports, so d_cosim sees one input and one output vector.
// d_cosim connects each vector most significant bit first.
//   in  = {clk, rst_n, dec, en, pd}
//   out = {over, t_last[14:0], n[12:0]}

module ricora_counter_cosim (
    input  [4:0]  in,
    output [28:0] out
);

    ricora_counter counter (
        .clk    (in[4]),
        .rst_n  (in[3]),
        .dec    (in[2]),
        .en     (in[1]),
        .pd     (in[0]),
        .n      (out[12:0]),
        .t_last (out[27:13]),
        .over   (out[28])
    );

endmodule
