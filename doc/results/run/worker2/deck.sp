* jostle delay and slew deck: sky130_fd_sc_hd__buf_1 A to X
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

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X dvth_x1=0 dvth_x3=0
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# X1_gate_aged VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u
+ l=150000u
VX1_shift X1_gate_aged A {dvth_x1}
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR X3_gate_aged X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
VX3_shift X3_gate_aged a_27_47# {dvth_x3}
.ends

.param ramp_per_slew=1.6666666666666665
.param slew=1e-11 cload=1e-15 shift=0 tfirst=1e-10 tsecond=2e-9
.param ramp={slew*ramp_per_slew}
.option seed=1
.temp 25
vpower vpwr 0 1.8
vground vgnd 0 0
vin A 0 pwl(0 0 {tfirst} 0 {tfirst+ramp} 1.8 {tsecond} 1.8 {tsecond+ramp} 0)

xdut A vgnd vgnd vpwr vpwr X sky130_fd_sc_hd__buf_1 dvth_x1={shift} dvth_x3={shift}
cload X 0 {cload}
.control
alterparam slew=1.1343336706521195e-11
alterparam cload=8.971069451764703e-15
alterparam shift=0.030161732808246643
alterparam tfirst=1e-10
alterparam tsecond=1.1460438979074792e-9
reset
tran 1e-11 2.1920877958149584e-9
meas tran jm0_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm0_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm0_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=1.1460438979074792e-9
meas tran jm0_s2 trig v(X) val=1.4400 fall=1 td=1.1460438979074792e-9 targ v(X) val=0.3600 fall=1 td=1.1460438979074792e-9
meas tran jm0_v1 find v(X) at=1.1460438979074792e-9
meas tran jm0_v2 find v(X) at=2.1910877958149585e-9
alterparam slew=1.1343336706521195e-11
alterparam cload=8.971069451764703e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.1460438979074792e-9
reset
tran 1e-11 2.1920877958149584e-9
meas tran jm1_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm1_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm1_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=1.1460438979074792e-9
meas tran jm1_s2 trig v(X) val=1.4400 fall=1 td=1.1460438979074792e-9 targ v(X) val=0.3600 fall=1 td=1.1460438979074792e-9
meas tran jm1_v1 find v(X) at=1.1460438979074792e-9
meas tran jm1_v2 find v(X) at=2.1910877958149585e-9
alterparam slew=1.2516398443632717e-11
alterparam cload=1.131620260331113e-15
alterparam shift=0.009544376557193904
alterparam tfirst=1e-10
alterparam tsecond=5.218206169355708e-10
reset
tran 3.5148803650254974e-12 9.436412338711417e-10
meas tran jm2_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm2_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm2_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=5.218206169355708e-10
meas tran jm2_s2 trig v(X) val=1.4400 fall=1 td=5.218206169355708e-10 targ v(X) val=0.3600 fall=1 td=5.218206169355708e-10
meas tran jm2_v1 find v(X) at=5.218206169355708e-10
meas tran jm2_v2 find v(X) at=9.426412338711416e-10
alterparam slew=1.2516398443632717e-11
alterparam cload=1.131620260331113e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=5.218206169355708e-10
reset
tran 3.5148803650254974e-12 9.436412338711417e-10
meas tran jm3_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm3_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm3_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=5.218206169355708e-10
meas tran jm3_s2 trig v(X) val=1.4400 fall=1 td=5.218206169355708e-10 targ v(X) val=0.3600 fall=1 td=5.218206169355708e-10
meas tran jm3_v1 find v(X) at=5.218206169355708e-10
meas tran jm3_v2 find v(X) at=9.426412338711416e-10
alterparam slew=1.701316861914207e-11
alterparam cload=1.1185539788902331e-13
alterparam shift=0.058079266257510975
alterparam tfirst=1e-10
alterparam tsecond=9.39096475266972e-9
reset
tran 1e-11 1.868192950533944e-8
meas tran jm4_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm4_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm4_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=9.39096475266972e-9
meas tran jm4_s2 trig v(X) val=1.4400 fall=1 td=9.39096475266972e-9 targ v(X) val=0.3600 fall=1 td=9.39096475266972e-9
meas tran jm4_v1 find v(X) at=9.39096475266972e-9
meas tran jm4_v2 find v(X) at=1.868092950533944e-8
alterparam slew=1.701316861914207e-11
alterparam cload=1.1185539788902331e-13
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=9.39096475266972e-9
reset
tran 1e-11 1.868192950533944e-8
meas tran jm5_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm5_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm5_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=9.39096475266972e-9
meas tran jm5_s2 trig v(X) val=1.4400 fall=1 td=9.39096475266972e-9 targ v(X) val=0.3600 fall=1 td=9.39096475266972e-9
meas tran jm5_v1 find v(X) at=9.39096475266972e-9
meas tran jm5_v2 find v(X) at=1.868092950533944e-8
alterparam slew=2.995655391433945e-10
alterparam cload=5.787814147967879e-16
alterparam shift=0.039795388117233044
alterparam tfirst=1e-10
alterparam tsecond=1.1952163610422294e-9
reset
tran 1e-11 2.2904327220844588e-9
meas tran jm6_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm6_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm6_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=1.1952163610422294e-9
meas tran jm6_s2 trig v(X) val=1.4400 fall=1 td=1.1952163610422294e-9 targ v(X) val=0.3600 fall=1 td=1.1952163610422294e-9
meas tran jm6_v1 find v(X) at=1.1952163610422294e-9
meas tran jm6_v2 find v(X) at=2.289432722084459e-9
alterparam slew=2.995655391433945e-10
alterparam cload=5.787814147967879e-16
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.1952163610422294e-9
reset
tran 1e-11 2.2904327220844588e-9
meas tran jm7_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm7_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm7_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=1.1952163610422294e-9
meas tran jm7_s2 trig v(X) val=1.4400 fall=1 td=1.1952163610422294e-9 targ v(X) val=0.3600 fall=1 td=1.1952163610422294e-9
meas tran jm7_v1 find v(X) at=1.1952163610422294e-9
meas tran jm7_v2 find v(X) at=2.289432722084459e-9
alterparam slew=1.0032295272872312e-9
alterparam cload=8.570847623121252e-16
alterparam shift=0.05273266784770559
alterparam tfirst=1e-10
alterparam tsecond=2.976640599203048e-9
reset
tran 1e-11 5.853281198406096e-9
meas tran jm8_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm8_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm8_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=2.976640599203048e-9
meas tran jm8_s2 trig v(X) val=1.4400 fall=1 td=2.976640599203048e-9 targ v(X) val=0.3600 fall=1 td=2.976640599203048e-9
meas tran jm8_v1 find v(X) at=2.976640599203048e-9
meas tran jm8_v2 find v(X) at=5.852281198406095e-9
alterparam slew=1.0032295272872312e-9
alterparam cload=8.570847623121252e-16
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=2.976640599203048e-9
reset
tran 1e-11 5.853281198406096e-9
meas tran jm9_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm9_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm9_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=2.976640599203048e-9
meas tran jm9_s2 trig v(X) val=1.4400 fall=1 td=2.976640599203048e-9 targ v(X) val=0.3600 fall=1 td=2.976640599203048e-9
meas tran jm9_v1 find v(X) at=2.976640599203048e-9
meas tran jm9_v2 find v(X) at=5.852281198406095e-9
alterparam slew=1.2622867674553225e-11
alterparam cload=1.6037506895658246e-14
alterparam shift=0.022349333305900113
alterparam tfirst=1e-10
alterparam tsecond=1.714557720839043e-9
reset
tran 1e-11 3.3291154416780857e-9
meas tran jm10_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm10_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm10_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=1.714557720839043e-9
meas tran jm10_s2 trig v(X) val=1.4400 fall=1 td=1.714557720839043e-9 targ v(X) val=0.3600 fall=1 td=1.714557720839043e-9
meas tran jm10_v1 find v(X) at=1.714557720839043e-9
meas tran jm10_v2 find v(X) at=3.328115441678086e-9
alterparam slew=1.2622867674553225e-11
alterparam cload=1.6037506895658246e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.714557720839043e-9
reset
tran 1e-11 3.3291154416780857e-9
meas tran jm11_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm11_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm11_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=1.714557720839043e-9
meas tran jm11_s2 trig v(X) val=1.4400 fall=1 td=1.714557720839043e-9 targ v(X) val=0.3600 fall=1 td=1.714557720839043e-9
meas tran jm11_v1 find v(X) at=1.714557720839043e-9
meas tran jm11_v2 find v(X) at=3.328115441678086e-9
alterparam slew=4.062187705300958e-11
alterparam cload=1.2409023158911473e-13
alterparam shift=0.013209059724571084
alterparam tfirst=1e-10
alterparam tsecond=1.0428773219761701e-8
reset
tran 1e-11 2.0757546439523405e-8
meas tran jm12_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm12_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm12_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=1.0428773219761701e-8
meas tran jm12_s2 trig v(X) val=1.4400 fall=1 td=1.0428773219761701e-8 targ v(X) val=0.3600 fall=1 td=1.0428773219761701e-8
meas tran jm12_v1 find v(X) at=1.0428773219761701e-8
meas tran jm12_v2 find v(X) at=2.0756546439523404e-8
alterparam slew=4.062187705300958e-11
alterparam cload=1.2409023158911473e-13
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.0428773219761701e-8
reset
tran 1e-11 2.0757546439523405e-8
meas tran jm13_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm13_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm13_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=1.0428773219761701e-8
meas tran jm13_s2 trig v(X) val=1.4400 fall=1 td=1.0428773219761701e-8 targ v(X) val=0.3600 fall=1 td=1.0428773219761701e-8
meas tran jm13_v1 find v(X) at=1.0428773219761701e-8
meas tran jm13_v2 find v(X) at=2.0756546439523404e-8
alterparam slew=2.526161549682592e-11
alterparam cload=4.4620849213381935e-14
alterparam shift=0.016644762957561773
alterparam tfirst=1e-10
alterparam tsecond=4.032821975812619e-9
reset
tran 1e-11 7.96564395162524e-9
meas tran jm14_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm14_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm14_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=4.032821975812619e-9
meas tran jm14_s2 trig v(X) val=1.4400 fall=1 td=4.032821975812619e-9 targ v(X) val=0.3600 fall=1 td=4.032821975812619e-9
meas tran jm14_v1 find v(X) at=4.032821975812619e-9
meas tran jm14_v2 find v(X) at=7.96464395162524e-9
alterparam slew=2.526161549682592e-11
alterparam cload=4.4620849213381935e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=4.032821975812619e-9
reset
tran 1e-11 7.96564395162524e-9
meas tran jm15_d1 trig v(A) val=0.9000 rise=1 targ v(X) val=0.9000 rise=1
meas tran jm15_s1 trig v(X) val=0.3600 rise=1 targ v(X) val=1.4400 rise=1
meas tran jm15_d2 trig v(A) val=0.9000 fall=1 targ v(X) val=0.9000 fall=1 td=4.032821975812619e-9
meas tran jm15_s2 trig v(X) val=1.4400 fall=1 td=4.032821975812619e-9 targ v(X) val=0.3600 fall=1 td=4.032821975812619e-9
meas tran jm15_v1 find v(X) at=4.032821975812619e-9
meas tran jm15_v2 find v(X) at=7.96464395162524e-9
.endc
.end
