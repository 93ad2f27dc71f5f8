// Toggle flip-flop, which a library without flip-flops cannot hold

module map_flop (input clk, input d, output reg q);

always @(posedge clk)
    q <= q ^ d;

endmodule
