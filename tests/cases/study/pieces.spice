* pieces.spice : a cell whose nets are split as Magic's rc extraction splits them
.subckt rail_clamp_2x VDD_H VDD VSS
X0 VDD_H__label0xt1 top__w_n1_2t3 mid__w_n4_5t6 mid__w_n4_5t6 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 mid__w_n4_5t7 gate__a_n8_9t1 VSS__label1xt2 VSS__label1xt2 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 top__w_n1_2t4 rc__a_n3_3t1 VDD__label2xt1 VDD__label2xt1 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X4 VDD__label2xt3 rc__a_n3_3t2 top__w_n1_2t5 VDD__label2xt3 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X5 top__w_n1_2t6 rc__a_n3_3t3 VDD_H__label0xt4 VDD_H__label0xt4 sky130_fd_pr__pfet_01v8 w=5 l=0.15
R0 VDD_H VDD_H__label0xt1 0.1
R1 VSS VSS__label1xt2 0.1
.ends
