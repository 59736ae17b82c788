* bleed.spice : one res_xhigh_po from VDD_H to VSS in place of the clamp
.subckt rail_clamp_2x VDD_H VDD VSS
X1 VDD_H VSS VDD sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends rail_clamp_2x
