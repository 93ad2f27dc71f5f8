// gate_nand2 of the mapping check library
`timescale 1ns/1ps
module gate_nand2 (A, B, Y);
    input A;
    input B;
    output Y;

    assign Y = ~(A & B);

    specify
        (A => Y) = (0.0500, 0.0400);
        (B => Y) = (0.0550, 0.0350);
    endspecify
endmodule
