// gate_buf of the mapping check library
`timescale 1ns/1ps
module gate_buf (A, Y);
    input A;
    output Y;

    assign Y = A;

    specify
        (A => Y) = (0.0600, 0.0500);
    endspecify
endmodule
