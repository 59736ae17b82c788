* powerup : rail_clamp_2x with both rails ramped together from 0 V
* {{ generated }}
*-----------------------------------------------------------------------------
* powerup.sp : {{ "%g" % (op.powerup_time * 1e3) }} ms ramp of VDD_H and VDD
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param vdd={{ "%g" % op.vdd }} vddh={{ "%g" % op.vddh }}
.param tramp={{ "%g" % op.powerup_time }}

Xdut vddh vdd 0 {{ name }}
Vvddh vddh 0 PWL(0 0 {tramp} {vddh})
Vvdd  vdd  0 PWL(0 0 {tramp} {vdd})

* Both rails start at 0 V. The step is bounded by a hundredth of the ramp,
* and ngspice's own step control takes smaller ones where the current moves.
.tran {tramp/1000} {1.2*tramp} 0 {tramp/100}
* no printing of the whole initial solution into the log
.option noinit

.control
run
{{ rusage }}
meas tran iclamp_min min i(Vvddh) from=0 to={{ "%g" % (1.2 * op.powerup_time) }}
let i_clamp_peak_ua = -iclamp_min * 1e6
let i_vddh_end_na = -i(Vvddh)[length(time) - 1] * 1e9
print i_clamp_peak_ua i_vddh_end_na
.endc
.end
