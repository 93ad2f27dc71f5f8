// Test design for calc
//
// It holds every cell that ABC picks from the jostle libraries, a net that two
// enable buffers share and a placed domino OR4. ABC never picks buf_1 or
// clkinv_8 from these libraries, so neither is here.

module calc_own (
    input clk,
    input en,
    input a,
    input b,
    input c,
    input d,
    input s,
    output y_mux,
    output y_sum,
    output y_carry,
    output y_all,
    output y_shared,
    output y_load,
    output y_domino
);

// Drive the shared net
wire en_b = ~en;
wire first = ~(c & d);
wire second = ~a;
wire shared;

// Place the buffers with opposite enables
sky130_fd_sc_hd__ebufn_2 u_first (.A(first), .TE_B(en), .Z(shared));
sky130_fd_sc_hd__ebufn_2 u_second (.A(second), .TE_B(en_b), .Z(shared));

assign y_shared = shared;
assign y_load = ~(shared & s);

// Evaluate the domino OR4 on the high clock phase
domino_or4 u_domino (.CLK(clk), .IN0(a), .IN1(b), .IN2(first), .IN3(s), .OUT(y_domino));

// Static logic, two levels deep behind the mux
wire pick = ~(s ? b : a);
assign y_mux = pick;
assign y_sum = ~(pick ^ c);
assign y_carry = ~((pick | b) & d);
assign y_all = ~(b & c & d);

endmodule
