// c17 testbench for calc

`timescale 1ns/1ps

module calc_c17_tb;

reg N1, N2, N3, N6, N7;
wire N22, N23;
string file;

c17 dut (.N1(N1), .N2(N2), .N3(N3), .N6(N6), .N7(N7), .N22(N22), .N23(N23));

// Drive the input patterns of the aging gate delay slides (Validation and
// Discussion). Each input is high for the first part of its period. N7 has duty
// 0.33 in the slides and is drawn as 1 ns high in every 3 ns. The slides' 20 ps
// input slews cannot be drawn in a logic simulation, so calc applies them as its
// input slew.
//     N1  period 8 ns, high 4 ns
//     N2  period 4 ns, high 2 ns
//     N3  period 4 ns, high 2 ns
//     N6  period 8 ns, high 4 ns
//     N7  period 3 ns, high 1 ns
always begin N1 = 1; #4; N1 = 0; #4; end
always begin N2 = 1; #2; N2 = 0; #2; end
always begin N3 = 1; #2; N3 = 0; #2; end
always begin N6 = 1; #4; N6 = 0; #4; end
always begin N7 = 1; #1; N7 = 0; #2; end

// Dump ten periods of 24 ns
initial begin
    if (!$value$plusargs("vcd=%s", file))
        $fatal(1, "calc_c17_tb: no dump file, give +vcd=FILE");
    $timeformat(-9, 0, " ns", 0);
    $display("calc_c17_tb: dumping to %s for 240 ns", file);
    $dumpfile(file);
    $dumpvars(0, calc_c17_tb);
    #240;
    $display("calc_c17_tb: done at %0t", $realtime);
    $finish;
end

endmodule
