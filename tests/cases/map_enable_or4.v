// Enabled OR4, which ABC can take for a domino OR4 with the enable on CLK

module map_enable_or4 (input en, input a, input b, input c, input d, output y);

assign y = en & (a | b | c | d);

endmodule
