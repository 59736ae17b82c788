* pulse_powered : rail_clamp_2x under a {{ "%g" % op.pulse_current }} A pulse into a powered VDD_H
* {{ generated }}
*-----------------------------------------------------------------------------
* pulse_powered.sp : {{ "%g" % (op.pulse_width * 1e9) }} ns pulse, rails up, then the release
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param vdd={{ "%g" % op.vdd }} vddh={{ "%g" % op.vddh }}
.param ipulse={{ "%g" % op.pulse_current }} tedge={{ "%g" % op.pulse_edge }} twidth={{ "%g" % op.pulse_width }}

Xdut vddh vdd vss {{ name }}
Vsense vss 0 0

* VDD_H held by its supply through the supply's resistance, VDD held
Vsupply supply 0 {vddh}
Rsupply supply vddh {{ "%g" % source_resistance }}
Vvdd vdd 0 {vdd}
Ipulse 0 vddh PULSE(0 {ipulse} 0 {tedge} {tedge} {twidth - tedge} 1)

* A step of 10 ps over the first 5 ns catches the spike, and one of 0.5 ns
* the rest of the pulse. The long tail after it then takes larger steps.
Vtick tick 0 PWL({{ ticks }})
Rtick tick 0 1k

.tran 10p {{ "%g" % release_stop }} 0 {{ "%g" % release_step }}

.control
run
rusage time traniter tranpoints accept rejected trantime
meas tran vpeak max v(vddh) from=0 to={{ "%g" % tstop }}
meas tran ibefore find i(Vsupply) at=0
meas tran iafter avg i(Vsupply) from={{ "%g" % release_from }} to={{ "%g" % release_stop }}
let vddh_peak_v = vpeak
let i_before_na = -ibefore * 1e9
let i_after_na = -iafter * 1e9
let release_ratio = iafter / ibefore
print vddh_peak_v i_before_na i_after_na release_ratio
.endc
.end
