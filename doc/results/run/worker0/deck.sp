* jostle delay and slew deck: sky130_fd_sc_hd__nand2_1 A to Y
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
vin A 0 pwl(0 0 {tfirst} 0 {tfirst+ramp} 1.8 {tsecond} 1.8 {tsecond+ramp} 0)
vside_B B 0 1.8
xdut A B vgnd vgnd vpwr vpwr Y sky130_fd_sc_hd__nand2_1 dvth_x0={shift} dvth_x1={shift}
cload Y 0 {cload}
.control
alterparam slew=4.0236776374478987e-10
alterparam cload=1.570390979247554e-13
alterparam shift=0.004285671148666053
alterparam tfirst=1e-10
alterparam tsecond=1.3969047243342406e-8
reset
tran 1e-11 2.7838094486684814e-8
meas tran jm0_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm0_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm0_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.3969047243342406e-8
meas tran jm0_s2 trig v(Y) val=0.3600 rise=1 td=1.3969047243342406e-8 targ v(Y) val=1.4400 rise=1 td=1.3969047243342406e-8
meas tran jm0_v1 find v(Y) at=1.3969047243342406e-8
meas tran jm0_v2 find v(Y) at=2.7837094486684813e-8
alterparam slew=4.0236776374478987e-10
alterparam cload=1.570390979247554e-13
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.3969047243342406e-8
reset
tran 1e-11 2.7838094486684814e-8
meas tran jm1_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm1_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm1_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.3969047243342406e-8
meas tran jm1_s2 trig v(Y) val=0.3600 rise=1 td=1.3969047243342406e-8 targ v(Y) val=1.4400 rise=1 td=1.3969047243342406e-8
meas tran jm1_v1 find v(Y) at=1.3969047243342406e-8
meas tran jm1_v2 find v(Y) at=2.7837094486684813e-8
alterparam slew=1.8204863045546075e-10
alterparam cload=1.9671334622034292e-14
alterparam shift=0.05903086275640239
alterparam tfirst=1e-10
alterparam tsecond=2.428828345901395e-9
reset
tran 1e-11 4.75765669180279e-9
meas tran jm2_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm2_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm2_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=2.428828345901395e-9
meas tran jm2_s2 trig v(Y) val=0.3600 rise=1 td=2.428828345901395e-9 targ v(Y) val=1.4400 rise=1 td=2.428828345901395e-9
meas tran jm2_v1 find v(Y) at=2.428828345901395e-9
meas tran jm2_v2 find v(Y) at=4.75665669180279e-9
alterparam slew=1.8204863045546075e-10
alterparam cload=1.9671334622034292e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=2.428828345901395e-9
reset
tran 1e-11 4.75765669180279e-9
meas tran jm3_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm3_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm3_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=2.428828345901395e-9
meas tran jm3_s2 trig v(Y) val=0.3600 rise=1 td=2.428828345901395e-9 targ v(Y) val=1.4400 rise=1 td=2.428828345901395e-9
meas tran jm3_v1 find v(Y) at=2.428828345901395e-9
meas tran jm3_v2 find v(Y) at=4.75665669180279e-9
alterparam slew=1.818812823311525e-11
alterparam cload=1.000468886620349e-15
alterparam shift=0.0021233605106297394
alterparam tfirst=1e-10
alterparam tsecond=5.25507831512416e-10
reset
tran 3.819750596552223e-12 9.51015663024832e-10
meas tran jm4_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm4_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm4_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.25507831512416e-10
meas tran jm4_s2 trig v(Y) val=0.3600 rise=1 td=5.25507831512416e-10 targ v(Y) val=1.4400 rise=1 td=5.25507831512416e-10
meas tran jm4_v1 find v(Y) at=5.25507831512416e-10
meas tran jm4_v2 find v(Y) at=9.500156630248319e-10
alterparam slew=1.818812823311525e-11
alterparam cload=1.000468886620349e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=5.25507831512416e-10
reset
tran 3.819750596552223e-12 9.51015663024832e-10
meas tran jm5_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm5_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm5_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.25507831512416e-10
meas tran jm5_s2 trig v(Y) val=0.3600 rise=1 td=5.25507831512416e-10 targ v(Y) val=1.4400 rise=1 td=5.25507831512416e-10
meas tran jm5_v1 find v(Y) at=5.25507831512416e-10
meas tran jm5_v2 find v(Y) at=9.500156630248319e-10
alterparam slew=1.4547396351927024e-10
alterparam cload=1.1947112924044614e-14
alterparam shift=0.012975459522475443
alterparam tfirst=1e-10
alterparam tsecond=1.7194539427217448e-9
reset
tran 1e-11 3.3389078854434896e-9
meas tran jm6_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm6_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm6_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.7194539427217448e-9
meas tran jm6_s2 trig v(Y) val=0.3600 rise=1 td=1.7194539427217448e-9 targ v(Y) val=1.4400 rise=1 td=1.7194539427217448e-9
meas tran jm6_v1 find v(Y) at=1.7194539427217448e-9
meas tran jm6_v2 find v(Y) at=3.3379078854434897e-9
alterparam slew=1.4547396351927024e-10
alterparam cload=1.1947112924044614e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.7194539427217448e-9
reset
tran 1e-11 3.3389078854434896e-9
meas tran jm7_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm7_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm7_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.7194539427217448e-9
meas tran jm7_s2 trig v(Y) val=0.3600 rise=1 td=1.7194539427217448e-9 targ v(Y) val=1.4400 rise=1 td=1.7194539427217448e-9
meas tran jm7_v1 find v(Y) at=1.7194539427217448e-9
meas tran jm7_v2 find v(Y) at=3.3379078854434897e-9
alterparam slew=8.153677401760873e-11
alterparam cload=1.1475124178470567e-15
alterparam shift=0.05968183597496001
alterparam tfirst=1e-10
alterparam tsecond=6.956429284717863e-10
reset
tran 1e-11 1.2912858569435728e-9
meas tran jm8_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm8_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm8_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=6.956429284717863e-10
meas tran jm8_s2 trig v(Y) val=0.3600 rise=1 td=6.956429284717863e-10 targ v(Y) val=1.4400 rise=1 td=6.956429284717863e-10
meas tran jm8_v1 find v(Y) at=6.956429284717863e-10
meas tran jm8_v2 find v(Y) at=1.2902858569435727e-9
alterparam slew=8.153677401760873e-11
alterparam cload=1.1475124178470567e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=6.956429284717863e-10
reset
tran 1e-11 1.2912858569435728e-9
meas tran jm9_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm9_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm9_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=6.956429284717863e-10
meas tran jm9_s2 trig v(Y) val=0.3600 rise=1 td=6.956429284717863e-10 targ v(Y) val=1.4400 rise=1 td=6.956429284717863e-10
meas tran jm9_v1 find v(Y) at=6.956429284717863e-10
meas tran jm9_v2 find v(Y) at=1.2902858569435727e-9
alterparam slew=9.504526760022813e-11
alterparam cload=8.122501085557893e-16
alterparam shift=0.02777578363283677
alterparam tfirst=1e-10
alterparam tsecond=7.025931776850334e-10
reset
tran 1e-11 1.3051863553700667e-9
meas tran jm10_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm10_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm10_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=7.025931776850334e-10
meas tran jm10_s2 trig v(Y) val=0.3600 rise=1 td=7.025931776850334e-10 targ v(Y) val=1.4400 rise=1 td=7.025931776850334e-10
meas tran jm10_v1 find v(Y) at=7.025931776850334e-10
meas tran jm10_v2 find v(Y) at=1.3041863553700666e-9
alterparam slew=9.504526760022813e-11
alterparam cload=8.122501085557893e-16
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=7.025931776850334e-10
reset
tran 1e-11 1.3051863553700667e-9
meas tran jm11_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm11_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm11_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=7.025931776850334e-10
meas tran jm11_s2 trig v(Y) val=0.3600 rise=1 td=7.025931776850334e-10 targ v(Y) val=1.4400 rise=1 td=7.025931776850334e-10
meas tran jm11_v1 find v(Y) at=7.025931776850334e-10
meas tran jm11_v2 find v(Y) at=1.3041863553700666e-9
alterparam slew=2.210619733082058e-11
alterparam cload=1.2291500974615216e-15
alterparam shift=0.011479971956016825
alterparam tfirst=1e-10
alterparam tsecond=5.535975011239732e-10
reset
tran 4.668919928005101e-12 1.0071950022479463e-9
meas tran jm12_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm12_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm12_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.535975011239732e-10
meas tran jm12_s2 trig v(Y) val=0.3600 rise=1 td=5.535975011239732e-10 targ v(Y) val=1.4400 rise=1 td=5.535975011239732e-10
meas tran jm12_v1 find v(Y) at=5.535975011239732e-10
meas tran jm12_v2 find v(Y) at=1.0061950022479462e-9
alterparam slew=2.210619733082058e-11
alterparam cload=1.2291500974615216e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=5.535975011239732e-10
reset
tran 4.668919928005101e-12 1.0071950022479463e-9
meas tran jm13_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm13_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm13_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.535975011239732e-10
meas tran jm13_s2 trig v(Y) val=0.3600 rise=1 td=5.535975011239732e-10 targ v(Y) val=1.4400 rise=1 td=5.535975011239732e-10
meas tran jm13_v1 find v(Y) at=5.535975011239732e-10
meas tran jm13_v2 find v(Y) at=1.0061950022479462e-9
alterparam slew=7.991290208215761e-11
alterparam cload=1.5510470344422612e-14
alterparam shift=0.040317096567088824
alterparam tfirst=1e-10
alterparam tsecond=1.840619882759203e-9
reset
tran 1e-11 3.581239765518406e-9
meas tran jm14_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm14_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm14_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.840619882759203e-9
meas tran jm14_s2 trig v(Y) val=0.3600 rise=1 td=1.840619882759203e-9 targ v(Y) val=1.4400 rise=1 td=1.840619882759203e-9
meas tran jm14_v1 find v(Y) at=1.840619882759203e-9
meas tran jm14_v2 find v(Y) at=3.5802397655184062e-9
alterparam slew=7.991290208215761e-11
alterparam cload=1.5510470344422612e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.840619882759203e-9
reset
tran 1e-11 3.581239765518406e-9
meas tran jm15_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm15_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm15_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.840619882759203e-9
meas tran jm15_s2 trig v(Y) val=0.3600 rise=1 td=1.840619882759203e-9 targ v(Y) val=1.4400 rise=1 td=1.840619882759203e-9
meas tran jm15_v1 find v(Y) at=1.840619882759203e-9
meas tran jm15_v2 find v(Y) at=3.5802397655184062e-9
.endc
.end
