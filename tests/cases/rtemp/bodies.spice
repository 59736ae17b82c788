* bodies.spice : res_xhigh_po in the schematic and in the fixed-width form
.subckt demo VDD_H VDD VSS
X1 VDD_H r1 VDD sky130_fd_pr__res_xhigh_po w=0.35 l=20
X2 r1 rc VDD sky130_fd_pr__res_xhigh_po_0p35 l=20
X3 rc VSS
+ VDD sky130_fd_pr__res_xhigh_po w = 0.69 l = 2
X4 VDD_H top VDD sky130_fd_pr__res_high_po w=0.35 l=20
X5 top rc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends demo
