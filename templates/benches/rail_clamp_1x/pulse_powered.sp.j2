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
Ipulse 0 vdd PULSE(0 {ipulse} 0 {tedge} {tedge} {twidth - tedge} 1)

* A step of 10 ps over the first 5 ns catches the spike, and one of 0.5 ns
* the rest of the pulse. The long tail after it then takes larger steps.
Vtick tick 0 PWL({{ ticks }})
Rtick tick 0 1k

.tran 10p {{ "%g" % release_stop }} 0 {{ "%g" % release_step }}

.control
run
rusage time traniter tranpoints accept rejected trantime
meas tran vpeak max v(vdd) from=0 to={{ "%g" % tstop }}
meas tran vplateau find v(vdd) at={{ "%g" % (op.pulse_width * 0.9) }}
meas tran vdip min v(vdd) from={{ "%g" % (op.pulse_width + op.pulse_edge) }} to={{ "%g" % release_from }}
meas tran ibefore find i(Vsupply) at=0
meas tran iafter avg i(Vsupply) from={{ "%g" % release_from }} to={{ "%g" % release_stop }}
let vdd_peak_v = vpeak
let vdd_plateau_v = vplateau
let vdd_dip_v = vdip
let i_before_na = -ibefore * 1e9
let i_after_na = -iafter * 1e9
let release_ratio = iafter / ibefore
print vdd_peak_v vdd_plateau_v vdd_dip_v i_before_na i_after_na release_ratio
.endc
.end
