* garbled.spice : a clamp finger that lost its bulk
.subckt garbled VDD_H VDD VSS
X1 VDD_H top mid sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 mid gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends garbled
