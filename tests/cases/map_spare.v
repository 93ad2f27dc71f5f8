// Design with a black box of its own that no library defines

(* blackbox *)
module spare_inv (input A, output Y);
endmodule

module map_spare (input a, input b, output y);

wire n;

spare_inv u0 (.A(a), .Y(n));
assign y = ~(n & b);

endmodule
