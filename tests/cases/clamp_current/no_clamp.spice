* no_clamp.spice : an nfet between inner nodes and a pfet on VDD_H only
.subckt no_clamp VDD_H VDD VSS
X1 mid gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 top rc VDD_H VDD_H sky130_fd_pr__pfet_01v8 w=5 l=0.18
X3 VDD_H__label0xt2 top VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
R1 VDD_H VDD_H__label0xt2 0.05
.ends no_clamp
