# ----------------------------------------------------------------------------
# garbled.toml : a target cut off in the middle of a table
# ----------------------------------------------------------------------------

[block]
name = "rail_clamp_2x"
kit  = "sky130A"

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

[operating]
vddh          = "3.3 V"
vdd           = "1.8 V"
pulse_current = "1 A"
pulse_width   = "100 ns"
pulse_edge    = "2 ns"
powerup_time  = "1 ms"

# ----------------------------------------------------------------------------
# Requirements
# ----------------------------------------------------------------------------
# The limits repeat rows of signoff/rail_clamp_2x.limits.toml, and a test
# holds them equal. The budgets are the block's own shares of them. The RC
# network may take 0.4 of the area budget, the 3000 um2 of MiM in the area
# estimate and most of the room between the estimate and the budget.

[requirements]
standby_limit     = "150 nA"
standby_hot_limit = "1710 nA"
pulse_limit       = "5.0 V"
powerup_limit     = "10 uA"
turn_on_limit     = "15 ns"
area_limit        = "30000 um2"
standby_budget    = "50 nA"
bias_budget       = "20 nA"
area_budget       = "12000 um2"
rc_area_share     = 0.4
bus_resistance    = "0.3 Ohm"
hold_factor       = 2.0

[margins]
hold        = 1.2
powerup
