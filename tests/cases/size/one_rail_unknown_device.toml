# ----------------------------------------------------------------------------
# one_rail_unknown_device.toml : an override of a device of the stacked clamp
# ----------------------------------------------------------------------------

[block]
name = "rail_clamp_1x"
kit  = "sky130A"

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

[operating]
vdd           = "1.8 V"
pulse_current = "1 A"
pulse_width   = "100 ns"
pulse_edge    = "2 ns"
powerup_time  = "1 ms"

# ----------------------------------------------------------------------------
# Requirements
# ----------------------------------------------------------------------------
# The limits repeat rows of signoff/rail_clamp_1x.limits.toml, and a test
# holds them equal. The budgets are the block's own shares of them. The RC
# network may take 0.7 of the area budget, because one large MiM holds rc
# against the coupling of MP1's gate.

[requirements]
standby_limit     = "150 nA"
standby_hot_limit = "1710 nA"
pulse_limit       = "3.6 V"
powered_limit     = "3.6 V"
powerup_limit     = "10 uA"
turn_on_limit     = "15 ns"
area_limit        = "30000 um2"
standby_budget    = "50 nA"
area_budget       = "15000 um2"
rc_area_share     = 0.7
bus_resistance    = "0.3 Ohm"
hold_factor       = 2.0

# The plateau margin keeps the unpowered peak near 3.0 V with contacts and
# buses, and the powered margin leaves about 0.5 V above the predicted
# powered peak for the overshoot while the chain switches. The trip margin
# against MN1 and the hold margin of n1 early in the power-up pull MP1's
# width in opposite directions, and their product must stay below the
# window between ss_m40, where MP1 is weakest, and ff_125, where it leaks
# most.

[margins]
hold        = 1.2
powerup     = 2.0
standby_hot = 1.5
plateau     = "0.6 V"
rc_load     = 12.0
keeper      = 10.0
trip        = 1.6
n1_hold     = 1.2
powered     = "0.5 V"

# ----------------------------------------------------------------------------
# Assumptions of the sizing equations
# ----------------------------------------------------------------------------
# In a powered hit VDD climbs at tens of volts per nanosecond once the
# pulse starts, so each of the three stages gets 0.0025 of the turn-on
# limit, 37.5 ps, to move its load by half of VDD. The trip voltage is
# how far VDD may rise above rc, still at 1.8 V, before the first stage
# switches. With MP1 at 0.2 um it cannot be much lower, because |Vtp| at
# ss_m40 is near 1 V. The contact figures are those of the 2xVDD clamp, on
# the drain and source of one device.

[assumptions]
pullup_share       = 0.0025
contact_resistance = "185 Ohm"
cuts_per_strip     = 11
keeper_drop        = "50 mV"
segment_length     = "10 um"
trip_voltage       = "1.2 V"
spike_current      = "0.1 A"

[overrides.mn_wide]
device  = "MT"
fingers = 500
reason  = "An override of a device of the stacked clamp."
