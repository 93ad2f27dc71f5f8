// Benchmark multiplier

// The multiplier is 64 by 32 bits because ABC maps it in about 20 s, where a
// 40 by 40 one of fewer cells took about six minutes.
module bench_multiplier (
    input [63:0] a,
    input [31:0] b,
    output [95:0] product
);

assign product = a * b;

endmodule
