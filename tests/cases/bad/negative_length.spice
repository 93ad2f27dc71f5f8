* An inverter of inv_1 sizes whose pMOS length is negative
* jostle pin A input
* jostle pin Y output function "!A"
* jostle area 3.7536
* jostle max_capacitance 0.181284
.subckt negative_length A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=-150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
