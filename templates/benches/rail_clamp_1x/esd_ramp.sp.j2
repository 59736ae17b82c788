* esd_ramp : rail_clamp_1x with VDD ramped 0 to 5 V in 10 ns
* {{ generated }}
*-----------------------------------------------------------------------------
* esd_ramp.sp : trigger time and clamp current
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/{{ name }}.spice
.param vramp=5 tramp=10n thold=10n

Xdut vdd vss {{ name }}
Vvdd vdd 0 PWL(0 0 {tramp} {vramp} {tramp + thold} {vramp})
Vsense vss 0 0

.tran 10p 20n 0 20p
* no printing of the whole initial solution into the log
.option noinit

.control
run
{{ rusage }}
meas tran ttrigger when i(Vsense)=10m rise=1
meas tran ipeak max i(Vsense) from=0 to=20n
meas tran vtrigger find v(vdd) when i(Vsense)=10m rise=1
let t_trigger_ns = ttrigger * 1e9
let v_trigger_v = vtrigger
let i_clamp_peak_a = ipeak
print t_trigger_ns v_trigger_v i_clamp_peak_a
.endc
.end
