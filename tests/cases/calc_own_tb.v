// calc_own testbench for calc

`timescale 1ns/1ps

module calc_own_tb;

reg clk, en, a, b, c, d, s;
wire y_mux, y_sum, y_carry, y_all, y_shared, y_load, y_domino;
string file;

calc_own dut (
    .clk(clk), .en(en), .a(a), .b(b), .c(c), .d(d), .s(s),
    .y_mux(y_mux), .y_sum(y_sum), .y_carry(y_carry), .y_all(y_all),
    .y_shared(y_shared), .y_load(y_load), .y_domino(y_domino)
);

// Drive every input with a square wave that first rises at its offset
//     clk  period 2 ns, high 1 ns, offset 1 ns
//     en   period 4 ns, high 2 ns, offset 0 ns
//     a    period 8 ns, high 4 ns, offset 0.5 ns
//     b    period 12 ns, high 4 ns, offset 0.5 ns
//     c    period 4 ns, high 2 ns, offset 0.5 ns
//     d    period 16 ns, high 12 ns, offset 0.5 ns
//     s    period 8 ns, high 2 ns, offset 0.5 ns
// Every input that reaches the domino OR4 moves half a clock phase after clk
// falls, because an input may never fall while clk is high and an edge at the
// clk fall itself would leave their order to the simulator. clk starts low, so
// the nets settle from x before the first evaluation.
initial begin clk = 0; #1; forever begin clk = 1; #1; clk = 0; #1; end end
initial begin en = 1; forever begin #2; en = 0; #2; en = 1; end end
initial begin a = 0; #0.5; forever begin a = 1; #4; a = 0; #4; end end
initial begin b = 0; #0.5; forever begin b = 1; #4; b = 0; #8; end end
initial begin c = 0; #0.5; forever begin c = 1; #2; c = 0; #2; end end
initial begin d = 0; #0.5; forever begin d = 1; #12; d = 0; #4; end end
initial begin s = 0; #0.5; forever begin s = 1; #2; s = 0; #6; end end

// Dump 240 ns, a whole number of every period
initial begin
    if (!$value$plusargs("vcd=%s", file))
        $fatal(1, "calc_own_tb: no dump file, give +vcd=FILE");
    $timeformat(-9, 0, " ns", 0);
    $display("calc_own_tb: dumping to %s for 240 ns", file);
    $dumpfile(file);
    $dumpvars(0, calc_own_tb);
    #240;
    $display("calc_own_tb: done at %0t", $realtime);
    $finish;
end

endmodule
