* capacitor_1x.spice : 10 nF from VDD to VSS, and a res_xhigh_po beside it
.subckt rail_clamp_1x VDD VSS
C1 VDD VSS 10n
X1 VDD VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
.ends rail_clamp_1x
