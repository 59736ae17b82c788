* quiet.sp : a deck that runs but prints no figure
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
