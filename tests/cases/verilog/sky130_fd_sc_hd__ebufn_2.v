// sky130_fd_sc_hd__ebufn_2 of the three-state test library
`timescale 1ns/1ps
module sky130_fd_sc_hd__ebufn_2 (A, TE_B, Z);
    input A;
    input TE_B;
    output Z;

    assign Z = TE_B ? 1'bz : A;

    specify
        (A => Z) = (0.1100, 0.1200);
        (TE_B => Z) = (0.1300, 0.0900, 0.0600, 0.1300, 0.0700, 0.0900);
    endspecify
endmodule
