v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include cells/rail_clamp_2x.spice"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD_H dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VDD_H} 5 -78 0 0 0.2 0.2 {}
T {VDD} -76 -4 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} 20 -55 0 0 0.2 0.2 {}
