* hold : rail_clamp_1x after a fast step of VDD
* {{ generated }}
*-----------------------------------------------------------------------------
* hold.sp : VDD stepped from 0 V to {{ "%g" % op.vdd }} V with a {{ "%g" % (hold_edge * 1e9) }} ns edge through {{ "%g" % hold_resistance }} Ohm
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param vdd={{ "%g" % op.vdd }} tedge={{ "%g" % hold_edge }}

Xdut vdd vss {{ name }}
Vstep step 0 PWL(0 0 {tedge} {vdd})
Rstep step vdd {{ "%g" % hold_resistance }}
Vsense vss 0 0

* The clamp fires on the edge and holds the rail down until rc has charged
* and the release turns it off. The on-time runs from the start of the edge
* until the current drawn from the step first falls below {{ "%g" % (hold_current * 1e3) }} mA, after it
* has risen above it. The run takes ngspice's own step control, with the
* trapezoidal rule and a step of {{ "%g" % (hold_step * 1e9) }} ns at most. It stops at the first time point after
* {{ "%g" % (hold_armed * 1e9) }} ns where the current is below {{ "%g" % (hold_current * 1e3) }} mA, as nothing after that point moves
* the figure, and ends at {{ "%g" % (hold_stop * 1e6) }} us otherwise. A hold that lasts past the end, or
* a current that never reaches {{ "%g" % (hold_current * 1e3) }} mA, leaves the measure without a value,
* and the run fails.
.tran 10p {{ "%g" % hold_stop }} 0 {{ "%g" % hold_step }}
* no printing of the whole initial solution into the log
.option noinit

.control
stop when time > {{ "%g" % hold_armed }} when vstep#branch > {{ "%g" % -hold_current }}
run
{{ rusage }}
let idrawn = -i(Vstep)
meas tran tdrop when idrawn={{ "%g" % hold_current }} fall=1
meas tran idrawn_max max idrawn
let on_time_ns = tdrop * 1e9
let i_hold_peak_ma = idrawn_max * 1e3
print on_time_ns i_hold_peak_ma
.endc
.end
