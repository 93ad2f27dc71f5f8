// Small logic in which ABC can choose o21ai_2, mux2i_1 and xnor2_1

module map_complex (input a, input b, input c, input s, output y_mux, output y_xnor, output y_oai);

assign y_mux = ~(s ? b : a);
assign y_xnor = ~(a ^ c);
assign y_oai = ~((a | b) & c);

endmodule
