* pulse_powered : rail_clamp_1x under a {{ "%g" % op.pulse_current }} A pulse into a powered VDD
* {{ generated }}
*-----------------------------------------------------------------------------
* pulse_powered.sp : {{ "%g" % (op.pulse_width * 1e9) }} ns pulse, VDD up, then the release
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param vdd={{ "%g" % op.vdd }}
.param ipulse={{ "%g" % op.pulse_current }} tedge={{ "%g" % op.pulse_edge }} twidth={{ "%g" % op.pulse_width }}

Xdut vdd vss {{ name }}
Vsense vss 0 0

* VDD held by its supply through the supply's resistance
Vsupply supply 0 {vdd}
Rsupply supply vdd {{ "%g" % source_resistance }}

* The operating point starts from standby, with VDD at its supply and rc
* with it. On an extracted block without MC, Newton's first steps from rc at
* 0 V overflow a res_xhigh_po body, and gmin stepping then settles with rc
* near 1e13 V and VDD near 0.75 V. The overflow is printed as an error,
* which voids the run even where the transient starts.
.nodeset v(vdd)={vdd}
.nodeset v(xdut.rc)={vdd}
Ipulse 0 vdd PULSE(0 {ipulse} 0 {tedge} {tedge} {twidth - tedge} 1)

* The pulse and the tail after it run under ngspice's own step control,
* bounded by a step of {{ "%g" % (release_step * 1e9) }} ns, with Gear's method: the trapezoidal rule rings
* from step to step on the held rail's fast time constants at such steps and
* biases the supply current that the release reads. The first 5 ns then run
* again on their own with the trapezoidal rule and a step of 10 ps at most,
* for the turn-on spike. The peak is the higher of the fine run's maximum
* and the whole run's maximum after those 5 ns. No source forces time points.
.tran 10p {{ "%g" % release_stop }} 0 {{ "%g" % release_step }}
* no printing of the whole initial solution into the log
.option noinit

.control
option method=gear
run
{{ rusage }}
meas tran vpulse max v(vdd) from={{ "%g" % fine_stop }} to={{ "%g" % tstop }}
meas tran vplateau find v(vdd) at={{ "%g" % (op.pulse_width * 0.9) }}
meas tran vdip min v(vdd) from={{ "%g" % (op.pulse_width + op.pulse_edge) }} to={{ "%g" % release_from }}
meas tran ibefore find i(Vsupply) at=0
meas tran iafter avg i(Vsupply) from={{ "%g" % release_from }} to={{ "%g" % release_stop }}
set long = $curplot
option method=trap
tran {{ "%g" % fine_step }} {{ "%g" % fine_stop }} 0 {{ "%g" % fine_step }}
{{ rusage }}
meas tran vspike max v(vdd) from=0 to={{ "%g" % fine_stop }}
let vpulse = {$long}.vpulse
let vplateau = {$long}.vplateau
let vdip = {$long}.vdip
let ibefore = {$long}.ibefore
let iafter = {$long}.iafter
let vpeak = vspike
if vpulse > vspike
  let vpeak = vpulse
end
let vdd_peak_v = vpeak
let vdd_plateau_v = vplateau
let vdd_dip_v = vdip
let i_before_na = -ibefore * 1e9
let i_after_na = -iafter * 1e9
let release_ratio = iafter / ibefore
print vdd_peak_v vdd_plateau_v vdd_dip_v i_before_na i_after_na release_ratio
.endc
.end
