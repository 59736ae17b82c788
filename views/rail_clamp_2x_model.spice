*-----------------------------------------------------------------------------
* rail_clamp_2x_model.spice : rail_clamp_2x as its Verilog-A model
*-----------------------------------------------------------------------------
* The OSDI library compiled from rail_clamp_2x.va must be loaded first, with
* an 'osdi' line in .spiceinit (ngspice 45 reads it before the netlist).

.subckt rail_clamp_2x VDD_H VDD VSS
N1 VDD_H VDD VSS rail_clamp_2x_va
.model rail_clamp_2x_va rail_clamp_2x
.ends rail_clamp_2x
