* hold : rail_clamp_2x with VDD_H ramped 0 to 5 V in 10 ns and held for 2 us
*-----------------------------------------------------------------------------
* rail_clamp_2x_hold.sp : release of the clamp under a held rail, VDD floating
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rail_clamp_2x.spice
.param vramp=5 tramp=10n thold=2u

Xdut vddh vdd vss rail_clamp_2x
Vvddh vddh 0 PWL(0 0 {tramp} {vramp} {tramp + thold} {vramp})
Vsense vss 0 0

* floating VDD rail
Rvdd vdd 0 1G
Cvdd vdd 0 100p

.tran 10p 2u 0 2n

* The clamp lets go once rc has charged and MR has lifted VDD, and with it
* bias, so the keeper pulls the lower gate down.
.control
run
meas tran ttrigger when i(Vsense)=0.1 rise=1
meas tran trelease when i(Vsense)=0.1 fall=1
let t_trigger_ns = ttrigger * 1e9
let t_release_ns = trelease * 1e9
print t_trigger_ns t_release_ns
.endc
.end
