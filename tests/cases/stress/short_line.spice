* short_line.spice : a transistor line that lost its bulk
.subckt demo VDD_H VDD VSS
X1 VDD_H top mid sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends demo
