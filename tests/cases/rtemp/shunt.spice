* shunt.spice : 4 Ohm from VDD_H to VSS, and a res_xhigh_po on VDD
.subckt rail_clamp_2x VDD_H VDD VSS
R1 VDD_H VSS 4
X1 VDD VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
.ends rail_clamp_2x
