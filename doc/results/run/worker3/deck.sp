* jostle delay and slew deck: sky130_fd_sc_hd__clkinv_8 A to Y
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

.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y dvth_x0=0 dvth_x3=0
+ dvth_x6=0 dvth_x8=0 dvth_x10=0 dvth_x11=0 dvth_x12=0 dvth_x13=0 dvth_x14=0
+ dvth_x15=0 dvth_x16=0 dvth_x19=0
X0 Y X0_gate_aged VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX0_shift X0_gate_aged A {dvth_x0}
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Y X3_gate_aged VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX3_shift X3_gate_aged A {dvth_x3}
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 Y X6_gate_aged VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX6_shift X6_gate_aged A {dvth_x6}
X7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X8 Y X8_gate_aged VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX8_shift X8_gate_aged A {dvth_x8}
X9 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X10 VPWR X10_gate_aged Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX10_shift X10_gate_aged A {dvth_x10}
X11 VPWR X11_gate_aged Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX11_shift X11_gate_aged A {dvth_x11}
X12 VPWR X12_gate_aged Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX12_shift X12_gate_aged A {dvth_x12}
X13 VPWR X13_gate_aged Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX13_shift X13_gate_aged A {dvth_x13}
X14 VPWR X14_gate_aged Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX14_shift X14_gate_aged A {dvth_x14}
X15 VPWR X15_gate_aged Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX15_shift X15_gate_aged A {dvth_x15}
X16 Y X16_gate_aged VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX16_shift X16_gate_aged A {dvth_x16}
X17 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X18 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X19 Y X19_gate_aged VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX19_shift X19_gate_aged A {dvth_x19}
.ends

.param ramp_per_slew=1.6666666666666665
.param slew=1e-11 cload=1e-15 shift=0 tfirst=1e-10 tsecond=2e-9
.param ramp={slew*ramp_per_slew}
.option seed=1
.temp 25
vpower vpwr 0 1.8
vground vgnd 0 0
vin A 0 pwl(0 0 {tfirst} 0 {tfirst+ramp} 1.8 {tsecond} 1.8 {tsecond+ramp} 0)

xdut A vgnd vgnd vpwr vpwr Y sky130_fd_sc_hd__clkinv_8 dvth_x0={shift} dvth_x3={shift} dvth_x6={shift} dvth_x8={shift} dvth_x10={shift} dvth_x11={shift} dvth_x12={shift} dvth_x13={shift} dvth_x14={shift} dvth_x15={shift} dvth_x16={shift} dvth_x19={shift}
cload Y 0 {cload}
.control
alterparam slew=1.4751232508874263e-10
alterparam cload=5.457049785512612e-16
alterparam shift=0.06836127942596398
alterparam tfirst=1e-10
alterparam tsecond=8.124372110059574e-10
reset
tran 1e-11 1.5248744220119148e-9
meas tran jm0_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm0_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm0_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=8.124372110059574e-10
meas tran jm0_s2 trig v(Y) val=0.3600 rise=1 td=8.124372110059574e-10 targ v(Y) val=1.4400 rise=1 td=8.124372110059574e-10
meas tran jm0_v1 find v(Y) at=8.124372110059574e-10
meas tran jm0_v2 find v(Y) at=1.5238744220119147e-9
alterparam slew=1.4751232508874263e-10
alterparam cload=5.457049785512612e-16
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=8.124372110059574e-10
reset
tran 1e-11 1.5248744220119148e-9
meas tran jm1_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm1_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm1_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=8.124372110059574e-10
meas tran jm1_s2 trig v(Y) val=0.3600 rise=1 td=8.124372110059574e-10 targ v(Y) val=1.4400 rise=1 td=8.124372110059574e-10
meas tran jm1_v1 find v(Y) at=8.124372110059574e-10
meas tran jm1_v2 find v(Y) at=1.5238744220119147e-9
alterparam slew=1.7068032124235557e-10
alterparam cload=5.562838916404575e-16
alterparam shift=0.044172199508676555
alterparam tfirst=1e-10
alterparam tsecond=8.712035144371255e-10
reset
tran 1e-11 1.6424070288742512e-9
meas tran jm2_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm2_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm2_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=8.712035144371255e-10
meas tran jm2_s2 trig v(Y) val=0.3600 rise=1 td=8.712035144371255e-10 targ v(Y) val=1.4400 rise=1 td=8.712035144371255e-10
meas tran jm2_v1 find v(Y) at=8.712035144371255e-10
meas tran jm2_v2 find v(Y) at=1.641407028874251e-9
alterparam slew=1.7068032124235557e-10
alterparam cload=5.562838916404575e-16
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=8.712035144371255e-10
reset
tran 1e-11 1.6424070288742512e-9
meas tran jm3_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm3_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm3_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=8.712035144371255e-10
meas tran jm3_s2 trig v(Y) val=0.3600 rise=1 td=8.712035144371255e-10 targ v(Y) val=1.4400 rise=1 td=8.712035144371255e-10
meas tran jm3_v1 find v(Y) at=8.712035144371255e-10
meas tran jm3_v2 find v(Y) at=1.641407028874251e-9
alterparam slew=2.5310074575357787e-10
alterparam cload=5.3600986734613944e-14
alterparam shift=0.060082631427412075
alterparam tfirst=1e-10
alterparam tsecond=5.32083080315306e-9
reset
tran 1e-11 1.0541661606306121e-8
meas tran jm4_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm4_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm4_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.32083080315306e-9
meas tran jm4_s2 trig v(Y) val=0.3600 rise=1 td=5.32083080315306e-9 targ v(Y) val=1.4400 rise=1 td=5.32083080315306e-9
meas tran jm4_v1 find v(Y) at=5.32083080315306e-9
meas tran jm4_v2 find v(Y) at=1.0540661606306122e-8
alterparam slew=2.5310074575357787e-10
alterparam cload=5.3600986734613944e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=5.32083080315306e-9
reset
tran 1e-11 1.0541661606306121e-8
meas tran jm5_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm5_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm5_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.32083080315306e-9
meas tran jm5_s2 trig v(Y) val=0.3600 rise=1 td=5.32083080315306e-9 targ v(Y) val=1.4400 rise=1 td=5.32083080315306e-9
meas tran jm5_v1 find v(Y) at=5.32083080315306e-9
meas tran jm5_v2 find v(Y) at=1.0540661606306122e-8
alterparam slew=1.5210265076046063e-10
alterparam cload=6.88779112234925e-14
alterparam shift=0.02050596632653239
alterparam tfirst=1e-10
alterparam tsecond=6.290489524780551e-9
reset
tran 1e-11 1.2480979049561103e-8
meas tran jm6_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm6_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm6_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=6.290489524780551e-9
meas tran jm6_s2 trig v(Y) val=0.3600 rise=1 td=6.290489524780551e-9 targ v(Y) val=1.4400 rise=1 td=6.290489524780551e-9
meas tran jm6_v1 find v(Y) at=6.290489524780551e-9
meas tran jm6_v2 find v(Y) at=1.2479979049561104e-8
alterparam slew=1.5210265076046063e-10
alterparam cload=6.88779112234925e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=6.290489524780551e-9
reset
tran 1e-11 1.2480979049561103e-8
meas tran jm7_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm7_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm7_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=6.290489524780551e-9
meas tran jm7_s2 trig v(Y) val=0.3600 rise=1 td=6.290489524780551e-9 targ v(Y) val=1.4400 rise=1 td=6.290489524780551e-9
meas tran jm7_v1 find v(Y) at=6.290489524780551e-9
meas tran jm7_v2 find v(Y) at=1.2479979049561104e-8
alterparam slew=1.2816519561859582e-11
alterparam cload=7.318952674524567e-13
alterparam shift=0.009717681098221612
alterparam tfirst=1e-10
alterparam tsecond=5.898366269510118e-8
reset
tran 1e-11 1.1786732539020237e-7
meas tran jm8_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm8_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm8_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.898366269510118e-8
meas tran jm8_s2 trig v(Y) val=0.3600 rise=1 td=5.898366269510118e-8 targ v(Y) val=1.4400 rise=1 td=5.898366269510118e-8
meas tran jm8_v1 find v(Y) at=5.898366269510118e-8
meas tran jm8_v2 find v(Y) at=1.1786632539020237e-7
alterparam slew=1.2816519561859582e-11
alterparam cload=7.318952674524567e-13
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=5.898366269510118e-8
reset
tran 1e-11 1.1786732539020237e-7
meas tran jm9_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm9_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm9_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=5.898366269510118e-8
meas tran jm9_s2 trig v(Y) val=0.3600 rise=1 td=5.898366269510118e-8 targ v(Y) val=1.4400 rise=1 td=5.898366269510118e-8
meas tran jm9_v1 find v(Y) at=5.898366269510118e-8
meas tran jm9_v2 find v(Y) at=1.1786632539020237e-7
alterparam slew=3.553353463332307e-11
alterparam cload=8.678494480051769e-14
alterparam shift=0.036870925878203994
alterparam tfirst=1e-10
alterparam tsecond=7.431629420624722e-9
reset
tran 1e-11 1.4763258841249443e-8
meas tran jm10_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm10_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm10_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=7.431629420624722e-9
meas tran jm10_s2 trig v(Y) val=0.3600 rise=1 td=7.431629420624722e-9 targ v(Y) val=1.4400 rise=1 td=7.431629420624722e-9
meas tran jm10_v1 find v(Y) at=7.431629420624722e-9
meas tran jm10_v2 find v(Y) at=1.4762258841249444e-8
alterparam slew=3.553353463332307e-11
alterparam cload=8.678494480051769e-14
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=7.431629420624722e-9
reset
tran 1e-11 1.4763258841249443e-8
meas tran jm11_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm11_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm11_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=7.431629420624722e-9
meas tran jm11_s2 trig v(Y) val=0.3600 rise=1 td=7.431629420624722e-9 targ v(Y) val=1.4400 rise=1 td=7.431629420624722e-9
meas tran jm11_v1 find v(Y) at=7.431629420624722e-9
meas tran jm11_v2 find v(Y) at=1.4762258841249444e-8
alterparam slew=2.3226130956041092e-10
alterparam cload=1.256162292587589e-15
alterparam shift=0.06364290007439208
alterparam tfirst=1e-10
alterparam tsecond=1.0811462573080344e-9
reset
tran 1e-11 2.0622925146160687e-9
meas tran jm12_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm12_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm12_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.0811462573080344e-9
meas tran jm12_s2 trig v(Y) val=0.3600 rise=1 td=1.0811462573080344e-9 targ v(Y) val=1.4400 rise=1 td=1.0811462573080344e-9
meas tran jm12_v1 find v(Y) at=1.0811462573080344e-9
meas tran jm12_v2 find v(Y) at=2.061292514616069e-9
alterparam slew=2.3226130956041092e-10
alterparam cload=1.256162292587589e-15
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=1.0811462573080344e-9
reset
tran 1e-11 2.0622925146160687e-9
meas tran jm13_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm13_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm13_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=1.0811462573080344e-9
meas tran jm13_s2 trig v(Y) val=0.3600 rise=1 td=1.0811462573080344e-9 targ v(Y) val=1.4400 rise=1 td=1.0811462573080344e-9
meas tran jm13_v1 find v(Y) at=1.0811462573080344e-9
meas tran jm13_v2 find v(Y) at=2.061292514616069e-9
alterparam slew=2.8072135652382002e-11
alterparam cload=8.545802107576825e-13
alterparam shift=0.001630546789322489
alterparam tfirst=1e-10
alterparam tsecond=6.883659719974554e-8
reset
tran 1e-11 1.375731943994911e-7
meas tran jm14_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm14_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm14_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=6.883659719974554e-8
meas tran jm14_s2 trig v(Y) val=0.3600 rise=1 td=6.883659719974554e-8 targ v(Y) val=1.4400 rise=1 td=6.883659719974554e-8
meas tran jm14_v1 find v(Y) at=6.883659719974554e-8
meas tran jm14_v2 find v(Y) at=1.375721943994911e-7
alterparam slew=2.8072135652382002e-11
alterparam cload=8.545802107576825e-13
alterparam shift=0
alterparam tfirst=1e-10
alterparam tsecond=6.883659719974554e-8
reset
tran 1e-11 1.375731943994911e-7
meas tran jm15_d1 trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1
meas tran jm15_s1 trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1
meas tran jm15_d2 trig v(A) val=0.9000 fall=1 targ v(Y) val=0.9000 rise=1 td=6.883659719974554e-8
meas tran jm15_s2 trig v(Y) val=0.3600 rise=1 td=6.883659719974554e-8 targ v(Y) val=1.4400 rise=1 td=6.883659719974554e-8
meas tran jm15_v1 find v(Y) at=6.883659719974554e-8
meas tran jm15_v2 find v(Y) at=1.375721943994911e-7
.endc
.end
