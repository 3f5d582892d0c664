// Wrapper that gives d_cosim one input vector and one output vector.
`timescale 1ns / 1ps

module amp_ctrl_cosim (
    input  logic [8:0] in_bits,   // clk rst_n en req[5:0]
    output logic [9:0] out_bits   // a[5:0] t[3:0]
);

    amp_ctrl decoder (
        .clk  (in_bits[8]),
        .rst_n(in_bits[7]),
        .en   (in_bits[6]),
        .req  (in_bits[5:0]),
        .a    (out_bits[9:4]),
        .t    (out_bits[3:0])
    );

endmodule
