* pieces.spice : rail pieces as Magic names them, with swapped source and drain
.subckt pieces VDD_H VDD VSS
X0 VSS__label1xt64 gate mid__w1 VSS__label1xt20 sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X5 mid__w2 top VDD_H__label0xt21 mid__w2 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X11 vdd_h__label0xt129 top mid__w3
+ mid__w3 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X12 VDD_H top mid mid sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3
X20 top rc VDD_H__label0xt7 VDD_H sky130_fd_pr__pfet_01v8 w=5 l=0.18
X21 VDD_H__label0xt9 r1 VDD sky130_fd_pr__res_xhigh_po_0p35 l=20
X22 VDD_HOLD top VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X23 VDD_H top VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
R0 VDD_H VDD_H__label0xt21 0.05
R1 VDD_H VDD_H__label0xt129 0.05
C0 top VSS 1f
.ends pieces
