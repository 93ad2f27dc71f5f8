// Domino OR4 placed by its source, beside ordinary logic

module map_placed_or4 (input clk, input a, input b, input c, input d, output y, output z);

domino_or4 u0 (.CLK(clk), .IN0(a), .IN1(b), .IN2(c), .IN3(d), .OUT(y));
assign z = ~(a & b);

endmodule
