* A pull-down with no pMOS, which no shift can age
* jostle pin A input
* jostle pin Y output function "!A"
* jostle area 1.25
* jostle max_capacitance 0.05
.subckt no_pmos A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
