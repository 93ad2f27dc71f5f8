// Path check case: the worst path to y runs through two inverters into
// u3 A, while u3 B is the first inverter's output, the inverse of the
// start, so no side level holds it

module path_blocked(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire na;
  wire nb;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(na)
  );
  sky130_fd_sc_hd__inv_1 u2 (
    .A(na),
    .Y(nb)
  );
  sky130_fd_sc_hd__nand2_1 u3 (
    .A(nb),
    .B(na),
    .Y(y)
  );
endmodule
