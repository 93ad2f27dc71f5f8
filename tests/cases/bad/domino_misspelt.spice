* domino_or4 with its precharge line misspelt
* jostle pin CLK input
* jostle pin IN0 input
* jostle pin IN1 input
* jostle pin IN2 input
* jostle pin IN3 input
* jostle pin OUT output function "CLK&(IN0|IN1|IN2|IN3)"
* jostle area 19.8631
* jostle max_capacitance 0.336770
* jostel precharge "!CLK"

.subckt domino_or4 CLK IN0 IN1 IN2 IN3 OUT VPWR VGND VPB VNB
Xprecharge dynamic CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
Xkeeper dynamic OUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=330000u
Xpull0 dynamic IN0 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xpull1 dynamic IN1 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xpull2 dynamic IN2 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xpull3 dynamic IN3 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xfoot foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=780000u l=150000u
Xout_n OUT dynamic VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xout_p OUT dynamic VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.6e+06u l=150000u
.ends
