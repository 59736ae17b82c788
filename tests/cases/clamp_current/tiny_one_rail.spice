* tiny_one_rail.spice : nfet banks across one rail, drain up and source up
.subckt tiny_one_rail VDD VSS
R1 VDD VDD__a 0.1
X1 VDD__a g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=200
X2 VSS g VDD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=100
X3 g VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rg VDD g 1k
.ends tiny_one_rail
