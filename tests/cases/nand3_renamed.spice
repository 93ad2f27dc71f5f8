* sky130_fd_sc_hd__nand3_1 of the kit netlist under another subcircuit name.
* The area and the load limit are those of the kit cell.
* jostle pin A input
* jostle pin B input
* jostle pin C input
* jostle pin Y output function "(!A) | (!B) | (!C)"
* jostle area 5.0048
* jostle max_capacitance 0.146494

.subckt jostle_nand3_copy A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
