* nested.spice : a cell that calls a subcircuit of its own
.subckt inner a b
X1 a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends inner
.subckt demo VDD_H VDD VSS
X1 VDD_H VSS inner
.ends demo
