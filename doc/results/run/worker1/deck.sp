* jostle delay and slew deck: sky130_fd_sc_hd__nand2_1 B to Y
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y dvth_x0=0 dvth_x1=0
X0 Y X0_gate_aged VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX0_shift X0_gate_aged A {dvth_x0}
X1 VPWR X1_gate_aged Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX1_shift X1_gate_aged B {dvth_x1}
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.param ramp_per_slew=1.6666666666666665
.param slew=1e-11 cload=1e-15 shift=0 tfirst=1e-10 tsecond=2e-9
.param ramp={slew*ramp_per_slew}
.option seed=1
.temp 25
vpower vpwr 0 1.8
vground vgnd 0 0
vin B 0 pwl(0 0 {tfirst} 0 {tfirst+ramp} 1.8 {tsecond} 1.8 {tsecond+ramp} 0)
vside_A A 0 1.8
xdut A B vgnd vgnd vpwr vpwr Y sky130_fd_sc_hd__nand2_1 dvth_x0={shift} dvth_x1={shift}
cload Y 0 {cload}
.control
alterparam slew=1.1311467657910065e-9
alterparam cload=1.74675253744271e-14
alterparam shift=0.03936619266440662
alterparam tfirst=1e-10
alterparam tsecond=4.625268944431684e-9
reset
tran 1e-11 9.150537888863367e-9
meas tran jm0_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm0_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm0_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=4.625268944431684e-9
meas tran jm0_s2 trig v(Y) val=0.3600 rise=1 td=4.625268944431684e-9 targ v(Y) val=1.4400 rise=1 td=4.625268944431684e-9
meas tran jm0_v1 find v(Y) at=4.625268944431684e-9
meas tran jm0_v2 find v(Y) at=9.149537888863367e-9
alterparam slew=1.1311467657910065e-9
alterparam cload=1.74675253744271e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=4.625268944431684e-9
reset
tran 1e-11 9.150537888863367e-9
meas tran jm1_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm1_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm1_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=4.625268944431684e-9
meas tran jm1_s2 trig v(Y) val=0.3600 rise=1 td=4.625268944431684e-9 targ v(Y) val=1.4400 rise=1 td=4.625268944431684e-9
meas tran jm1_v1 find v(Y) at=4.625268944431684e-9
meas tran jm1_v2 find v(Y) at=9.149537888863367e-9
alterparam slew=1.0676460077059452e-11
alterparam cload=2.0450621156243457e-15
alterparam shift=0.008413786456529753
alterparam tfirst=1e-10
alterparam tsecond=5.902961194425962e-10
reset
tran 5.157770238954637e-12 1.0805922388851925e-9
meas tran jm2_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm2_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm2_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.902961194425962e-10
meas tran jm2_s2 trig v(Y) val=0.3600 rise=1 td=5.902961194425962e-10 targ v(Y) val=1.4400 rise=1 td=5.902961194425962e-10
meas tran jm2_v1 find v(Y) at=5.902961194425962e-10
meas tran jm2_v2 find v(Y) at=1.0795922388851924e-9
alterparam slew=1.0676460077059452e-11
alterparam cload=2.0450621156243457e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=5.902961194425962e-10
reset
tran 5.157770238954637e-12 1.0805922388851925e-9
meas tran jm3_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm3_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm3_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.902961194425962e-10
meas tran jm3_s2 trig v(Y) val=0.3600 rise=1 td=5.902961194425962e-10 targ v(Y) val=1.4400 rise=1 td=5.902961194425962e-10
meas tran jm3_v1 find v(Y) at=5.902961194425962e-10
meas tran jm3_v2 find v(Y) at=1.0795922388851924e-9
alterparam slew=6.35687492277988e-11
alterparam cload=7.761220294444292e-15
alterparam shift=0.009670154371379792
alterparam tfirst=1e-10
alterparam tsecond=1.1798194966250405e-9
reset
tran 1e-11 2.259638993250081e-9
meas tran jm4_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm4_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm4_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.1798194966250405e-9
meas tran jm4_s2 trig v(Y) val=0.3600 rise=1 td=1.1798194966250405e-9 targ v(Y) val=1.4400 rise=1 td=1.1798194966250405e-9
meas tran jm4_v1 find v(Y) at=1.1798194966250405e-9
meas tran jm4_v2 find v(Y) at=2.258638993250081e-9
alterparam slew=6.35687492277988e-11
alterparam cload=7.761220294444292e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.1798194966250405e-9
reset
tran 1e-11 2.259638993250081e-9
meas tran jm5_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm5_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm5_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.1798194966250405e-9
meas tran jm5_s2 trig v(Y) val=0.3600 rise=1 td=1.1798194966250405e-9 targ v(Y) val=1.4400 rise=1 td=1.1798194966250405e-9
meas tran jm5_v1 find v(Y) at=1.1798194966250405e-9
meas tran jm5_v2 find v(Y) at=2.258638993250081e-9
alterparam slew=6.845937352949277e-11
alterparam cload=3.3214407752309907e-15
alterparam shift=0.031182484009524006
alterparam tfirst=1e-10
alterparam tsecond=8.368636958422112e-10
reset
tran 1e-11 1.5737273916844225e-9
meas tran jm6_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm6_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm6_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=8.368636958422112e-10
meas tran jm6_s2 trig v(Y) val=0.3600 rise=1 td=8.368636958422112e-10 targ v(Y) val=1.4400 rise=1 td=8.368636958422112e-10
meas tran jm6_v1 find v(Y) at=8.368636958422112e-10
meas tran jm6_v2 find v(Y) at=1.5727273916844224e-9
alterparam slew=6.845937352949277e-11
alterparam cload=3.3214407752309907e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=8.368636958422112e-10
reset
tran 1e-11 1.5737273916844225e-9
meas tran jm7_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm7_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm7_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=8.368636958422112e-10
meas tran jm7_s2 trig v(Y) val=0.3600 rise=1 td=8.368636958422112e-10 targ v(Y) val=1.4400 rise=1 td=8.368636958422112e-10
meas tran jm7_v1 find v(Y) at=8.368636958422112e-10
meas tran jm7_v2 find v(Y) at=1.5727273916844224e-9
alterparam slew=5.064772143241781e-11
alterparam cload=3.25455459214733e-14
alterparam shift=0.05709881469439136
alterparam tfirst=1e-10
alterparam tsecond=3.1302629772989087e-9
reset
tran 1e-11 6.160525954597817e-9
meas tran jm8_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm8_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm8_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=3.1302629772989087e-9
meas tran jm8_s2 trig v(Y) val=0.3600 rise=1 td=3.1302629772989087e-9 targ v(Y) val=1.4400 rise=1 td=3.1302629772989087e-9
meas tran jm8_v1 find v(Y) at=3.1302629772989087e-9
meas tran jm8_v2 find v(Y) at=6.159525954597817e-9
alterparam slew=5.064772143241781e-11
alterparam cload=3.25455459214733e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=3.1302629772989087e-9
reset
tran 1e-11 6.160525954597817e-9
meas tran jm9_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm9_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm9_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=3.1302629772989087e-9
meas tran jm9_s2 trig v(Y) val=0.3600 rise=1 td=3.1302629772989087e-9 targ v(Y) val=1.4400 rise=1 td=3.1302629772989087e-9
meas tran jm9_v1 find v(Y) at=3.1302629772989087e-9
meas tran jm9_v2 find v(Y) at=6.159525954597817e-9
alterparam slew=2.2019305262591288e-10
alterparam cload=3.9566548104389254e-15
alterparam shift=0.05356253532481766
alterparam tfirst=1e-10
alterparam tsecond=1.2670150163998963e-9
reset
tran 1e-11 2.4340300327997926e-9
meas tran jm10_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm10_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm10_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.2670150163998963e-9
meas tran jm10_s2 trig v(Y) val=0.3600 rise=1 td=1.2670150163998963e-9 targ v(Y) val=1.4400 rise=1 td=1.2670150163998963e-9
meas tran jm10_v1 find v(Y) at=1.2670150163998963e-9
meas tran jm10_v2 find v(Y) at=2.4330300327997927e-9
alterparam slew=2.2019305262591288e-10
alterparam cload=3.9566548104389254e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.2670150163998963e-9
reset
tran 1e-11 2.4340300327997926e-9
meas tran jm11_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm11_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm11_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.2670150163998963e-9
meas tran jm11_s2 trig v(Y) val=0.3600 rise=1 td=1.2670150163998963e-9 targ v(Y) val=1.4400 rise=1 td=1.2670150163998963e-9
meas tran jm11_v1 find v(Y) at=1.2670150163998963e-9
meas tran jm11_v2 find v(Y) at=2.4330300327997927e-9
alterparam slew=5.909421011702515e-10
alterparam cload=5.6754893199918186e-14
alterparam shift=0.04780975338417997
alterparam tfirst=1e-10
alterparam tsecond=6.4177467089190835e-9
reset
tran 1e-11 1.2735493417838166e-8
meas tran jm12_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm12_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm12_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=6.4177467089190835e-9
meas tran jm12_s2 trig v(Y) val=0.3600 rise=1 td=6.4177467089190835e-9 targ v(Y) val=1.4400 rise=1 td=6.4177467089190835e-9
meas tran jm12_v1 find v(Y) at=6.4177467089190835e-9
meas tran jm12_v2 find v(Y) at=1.2734493417838167e-8
alterparam slew=5.909421011702515e-10
alterparam cload=5.6754893199918186e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=6.4177467089190835e-9
reset
tran 1e-11 1.2735493417838166e-8
meas tran jm13_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm13_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm13_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=6.4177467089190835e-9
meas tran jm13_s2 trig v(Y) val=0.3600 rise=1 td=6.4177467089190835e-9 targ v(Y) val=1.4400 rise=1 td=6.4177467089190835e-9
meas tran jm13_v1 find v(Y) at=6.4177467089190835e-9
meas tran jm13_v2 find v(Y) at=1.2734493417838167e-8
alterparam slew=4.047847461285577e-11
alterparam cload=2.156668188177814e-14
alterparam shift=0.018639135415616376
alterparam tfirst=1e-10
alterparam tsecond=2.226530737074391e-9
reset
tran 1e-11 4.353061474148782e-9
meas tran jm14_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm14_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm14_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=2.226530737074391e-9
meas tran jm14_s2 trig v(Y) val=0.3600 rise=1 td=2.226530737074391e-9 targ v(Y) val=1.4400 rise=1 td=2.226530737074391e-9
meas tran jm14_v1 find v(Y) at=2.226530737074391e-9
meas tran jm14_v2 find v(Y) at=4.3520614741487815e-9
alterparam slew=4.047847461285577e-11
alterparam cload=2.156668188177814e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=2.226530737074391e-9
reset
tran 1e-11 4.353061474148782e-9
meas tran jm15_d1 trig v(B) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm15_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm15_d2 trig v(B) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=2.226530737074391e-9
meas tran jm15_s2 trig v(Y) val=0.3600 rise=1 td=2.226530737074391e-9 targ v(Y) val=1.4400 rise=1 td=2.226530737074391e-9
meas tran jm15_v1 find v(Y) at=2.226530737074391e-9
meas tran jm15_v2 find v(Y) at=4.3520614741487815e-9
.endc
.end
