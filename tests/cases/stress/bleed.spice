* bleed.spice : one kit resistor from VDD_H to VSS
.subckt bleed VDD_H VDD VSS
X1 VDD_H VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
X2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bleed
