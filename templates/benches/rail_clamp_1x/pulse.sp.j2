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

* unpowered VDD rail
Rvdd vdd 0 1G
Cvdd vdd 0 100p

* The first peak is a spike near 0.1 ns, so this source's corners force a
* time point every 10 ps over the first 5 ns.
Vtick tick 0 PWL({{ ticks }})
Rtick tick 0 1k

.tran 10p {{ "%g" % tstop }} 0 {{ "%g" % tmax }}

.control
run
rusage time traniter tranpoints accept rejected trantime
meas tran vpeak max v(vdd) from=0 to={{ "%g" % tstop }}
meas tran vplateau find v(vdd) at={{ "%g" % (op.pulse_width * 0.9) }}
meas tran tclamp90 when i(Vsense)={{ "%g" % (0.9 * op.pulse_current) }} rise=1
let vdd_peak_v = vpeak
let vdd_plateau_v = vplateau
let t90_ns = tclamp90 * 1e9
print vdd_peak_v vdd_plateau_v t90_ns
.endc
.end
