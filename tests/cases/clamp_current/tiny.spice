* tiny.spice : nfet banks across the rails, drain up and source up
.subckt tiny VDD_H VDD VSS
R1 VDD_H VDD_H__a 0.1
X1 VDD_H__a g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=200
X2 VSS g VDD_H VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=100
X3 g VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rg VDD_H g 1k
.ends tiny
