* pulse : rail_clamp_1x under a {{ "%g" % op.pulse_current }} A rectangular pulse into VDD
* {{ generated }}
*-----------------------------------------------------------------------------
* pulse.sp : {{ "%g" % (op.pulse_width * 1e9) }} ns pulse into an unpowered VDD
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param ipulse={{ "%g" % op.pulse_current }} tedge={{ "%g" % op.pulse_edge }} twidth={{ "%g" % op.pulse_width }}

Xdut vdd vss {{ name }}
Ipulse 0 vdd PULSE(0 {ipulse} 0 {tedge} {tedge} {twidth - tedge} 1)
Vsense vss 0 0

* unpowered VDD, a bare rail with only a DC path of 1 GOhm
Rvdd vdd 0 1G

* The highest point is a spike near 0.1 ns. The whole pulse runs under
* ngspice's own step control with a 0.5 ns bound, and the first 5 ns then run
* again on their own with a step of 10 ps at most, for the spike. The peak is
* the higher of the fine run's maximum and the whole run's maximum after
* those 5 ns, where the whole run's larger steps overshoot the spike. No
* source forces time points.
.tran 10p {{ "%g" % tstop }} 0 {{ "%g" % tmax }}
* no printing of the whole initial solution into the log
.option noinit

.control
run
{{ rusage }}
meas tran vpulse max v(vdd) from={{ "%g" % fine_stop }} to={{ "%g" % tstop }}
meas tran vplateau find v(vdd) at={{ "%g" % (op.pulse_width * 0.9) }}
meas tran tclamp90 when i(Vsense)={{ "%g" % (0.9 * op.pulse_current) }} rise=1
set long = $curplot
tran {{ "%g" % fine_step }} {{ "%g" % fine_stop }} 0 {{ "%g" % fine_step }}
{{ rusage }}
meas tran vspike max v(vdd) from=0 to={{ "%g" % fine_stop }}
let vpulse = {$long}.vpulse
let vpeak = vspike
if vpulse > vspike
  let vpeak = vpulse
end
let vplateau = {$long}.vplateau
let tclamp90 = {$long}.tclamp90
let vdd_peak_v = vpeak
let vdd_plateau_v = vplateau
let t90_ns = tclamp90 * 1e9
print vdd_peak_v vdd_plateau_v t90_ns
.endc
.end
