* nand2_1 whose B transistors are gated by A, which leaves B floating
* jostle pin A input
* jostle pin B input
* jostle pin Y output function "!(A&B)"
* jostle area 3.7536
* jostle max_capacitance 0.166636
.subckt floating_input A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
