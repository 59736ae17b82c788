* standby : rail_clamp_1x current from VDD at its operating point
* {{ generated }}
*-----------------------------------------------------------------------------
* standby.sp : operating point with VDD at nominal
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param vdd={{ "%g" % op.vdd }}

Xdut vdd 0 {{ name }}
Vvdd vdd 0 {vdd}

.control
op
{{ rusage }}
let i_vdd_na = -i(Vvdd) * 1e9
print i_vdd_na
.endc
.end
