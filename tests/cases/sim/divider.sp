* divider.sp : a deck that prints one figure
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
let v_b_v = v(b)
print v_b_v
.endc
.end
