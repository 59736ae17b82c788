* bad_node.sp : a deck whose print names a node that does not exist
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 a 0 1
R1 a 0 1k
.control
op
print v(nowhere)
.endc
.end
