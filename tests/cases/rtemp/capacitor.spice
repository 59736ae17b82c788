* capacitor.spice : 10 nF and 1 GOhm from VDD_H to VSS, and a res_xhigh_po on VDD
.subckt rail_clamp_2x VDD_H VDD VSS
C1 VDD_H VSS 10n
R1 VDD_H VSS 1G
X1 VDD VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
.ends rail_clamp_2x
