// Two enable buffers placed by name on one shared net

module map_three_state (input a, input b, input c, input en, output y, output w);

wire en_b = ~en;
wire first = ~(a & b);
wire second = ~c;
wire shared;

// The two enables are opposite, so exactly one buffer drives the net at a time
sky130_fd_sc_hd__ebufn_2 u_first (.A(first), .TE_B(en), .Z(shared));
sky130_fd_sc_hd__ebufn_2 u_second (.A(second), .TE_B(en_b), .Z(shared));

assign y = shared;
assign w = ~(shared & a);

endmodule
