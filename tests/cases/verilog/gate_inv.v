// gate_inv of the mapping check library
`timescale 1ns/1ps
module gate_inv (A, Y);
    input A;
    output Y;

    assign Y = ~A;

    specify
        (A => Y) = (0.0300, 0.0200);
    endspecify
endmodule
