* garbled.spice : a res_xhigh_po line without its length
.subckt demo VDD_H VDD VSS
X1 VDD_H rc VDD sky130_fd_pr__res_xhigh_po w=0.35 l=20
X2 rc VSS VDD sky130_fd_pr__res_xhigh_po w=0.35
.ends demo
