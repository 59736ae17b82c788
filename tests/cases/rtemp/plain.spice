* plain.spice : no res_xhigh_po, only a res_high_po and an nfet
.subckt demo VDD_H VDD VSS
X1 VDD_H top VDD sky130_fd_pr__res_high_po w=0.35 l=20
X2 top VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends demo
