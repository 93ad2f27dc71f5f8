* An inverter whose nMOS line lost its model name
.subckt garbled_model A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB (((
.ends
