* loss.spice : a 1x cell with its nets split into pieces and wired by Rw and Cw
.subckt rail_clamp_1x VDD VSS
X0 VDD__label0xt3 rc__a_0_1t2 n1__a_2_3t1 VDD__label0xt3 sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.2
X1 gate__a_4_5t1 n2__a_6_7t1 VDD__label0xt4 VDD__label0xt4 sky130_fd_pr__pfet_01v8 w=5 l=0.25
X2 VDD__label0xt5 gate__a_4_5t2 VSS__label1xt1 VSS__label1xt1 sky130_fd_pr__nfet_01v8 w=4 l=0.18
X3 rc__a_0_1t3 VSS__label1xt2 sky130_fd_pr__cap_mim_m3_1 w=93.44 l=93.44
Rw0 VDD VDD__label0xt3 0.683154
Rw1 VDD__label0xt3 VDD__label0xt4 1.2e1
Rw2 VSS VSS__label1xt1 7.72652
Rw3 gate__a_4_5t1 gate__a_4_5t2 43.0905
Rw4 rc__a_0_1t2 rc__a_0_1t3 1344.21
Rw5 n1__a_2_3t1 n1__a_2_3n4 93.7178
Rw6 n1__a_2_3n4 n2__a_6_7t1 5k
Cw0 VDD__label0xt4 VSS 1.78165e-13
Cw1 n1__a_2_3t1 gate__a_4_5t1 3.84725e-14
Cw2 VDD__label0xt3 n2__a_6_7t1 8.62665e-15
Cw3 rc__a_0_1t2 VSS__label1xt2 1.5997e-14
.ends rail_clamp_1x
