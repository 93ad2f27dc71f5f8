* An inverter written with MOSFET elements instead of kit subcircuits
.subckt mosfet_element A Y VGND VNB VPB VPWR
M0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
M1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
