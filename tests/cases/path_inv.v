// Path check case: one inv_1 from a to y, and one from b to z that no path
// to y passes

module path_inv(a, b, y, z);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output z;
  wire z;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 u2 (
    .A(b),
    .Y(z)
  );
endmodule
