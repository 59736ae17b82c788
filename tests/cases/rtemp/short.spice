* short.spice : a res_xhigh_po at the shortest length the target allows
.subckt demo VDD_H VDD VSS
X1 VDD bias VDD sky130_fd_pr__res_xhigh_po_0p69 l=0.51
.ends demo
