* Id-Vg pair: the hd cells' pFET and nFET at W = 1 um, L = 0.15 um
.subckt idvg_pair DP GP SP BP DN GN SN BN
X0 DP GP SP BP sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 DN GN SN BN sky130_fd_pr__nfet_01v8 w=1e+06u l=150000u
.ends
