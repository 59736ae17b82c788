* flat.spice : a flat cell with one device of each kind
.subckt demo VDD_H VDD VSS
X1 VDD_H top mid mid sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 top rc VDD_H
+ VDD_H sky130_fd_pr__pfet_01v8 w=5 l=0.15
X3 VDD_H rc VDD sky130_fd_pr__res_xhigh_po w=0.35 l=20
X4 rc VSS sky130_fd_pr__cap_mim_m3_1 w=41 l=41
R1 mid VSS 1
C1 top VSS 1f
.ends demo
