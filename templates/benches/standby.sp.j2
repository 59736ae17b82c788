* standby : rail_clamp_2x current from VDD_H at its operating point
* {{ generated }}
*-----------------------------------------------------------------------------
* standby.sp : operating point with both rails at nominal
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param vdd={{ "%g" % op.vdd }} vddh={{ "%g" % op.vddh }}

Xdut vddh vdd 0 {{ name }}
Vvddh vddh 0 {vddh}
Vvdd  vdd  0 {vdd}

.control
op
{{ rusage }}
let i_vddh_na = -i(Vvddh) * 1e9
let i_vdd_na = -i(Vvdd) * 1e9
print i_vddh_na i_vdd_na
.endc
.end
