* powerup : rail_clamp_1x with VDD ramped from 0 V
* {{ generated }}
*-----------------------------------------------------------------------------
* powerup.sp : {{ "%g" % (op.powerup_time * 1e3) }} ms ramp of VDD
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param vdd={{ "%g" % op.vdd }}
.param tramp={{ "%g" % op.powerup_time }}

Xdut vdd 0 {{ name }}
Vvdd vdd 0 PWL(0 0 {tramp} {vdd})

* VDD starts at 0 V
.tran {tramp/1000} {1.2*tramp} 0 {tramp/500}
* no printing of the whole initial solution into the log
.option noinit

* The whole supply current is read, so the charging of C1 and of the device
* capacitances counts against the clamp. At this ramp it is a few nA.
.control
run
{{ rusage }}
meas tran iclamp_min min i(Vvdd) from=0 to={{ "%g" % (1.2 * op.powerup_time) }}
let i_clamp_peak_ua = -iclamp_min * 1e6
let i_vdd_end_na = -i(Vvdd)[length(time) - 1] * 1e9
print i_clamp_peak_ua i_vdd_end_na
.endc
.end
