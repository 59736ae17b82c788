* nfet_point.sp : one nfet 4/0.15 finger at vgs 1.8 V and vds 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1
vg g 0 1.8
vd d 0 1.8
.control
op
let id_a = -i(vd)
print id_a
.endc
.end
