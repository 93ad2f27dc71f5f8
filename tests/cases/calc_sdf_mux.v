// Mapped netlist for reading calc's SDF back into OpenSTA
//
// The mux2i_1 takes its select through an inverter that also drives an output
// port, so S has a slew of its own rather than the input slew. The instance and
// net names are escaped with a bus index and a dot, as Yosys writes them after
// flattening.

module calc_sdf_mux(a0, a1, s, y, s_copy);
  input a0;
  wire a0;
  input a1;
  wire a1;
  input s;
  wire s;
  output y;
  wire y;
  output s_copy;
  wire s_copy;
  wire \u0.s_b ;
  sky130_fd_sc_hd__inv_1 \u0.drive  (
    .A(s),
    .Y(\u0.s_b )
  );
  sky130_fd_sc_hd__mux2i_1 \u_mux[3]  (
    .A0(a0),
    .A1(a1),
    .S(\u0.s_b ),
    .Y(y)
  );
  assign s_copy = \u0.s_b ;
endmodule
