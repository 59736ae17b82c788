# ----------------------------------------------------------------------------
# unknown_device.toml : an override of a device the block lacks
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
powerup     = 2.0
standby_hot = 1.5
plateau     = "0.5 V"
cmid_band   = "0.15 V"
rc_load     = 10.0
keeper      = 10.0
release     = 2.0
bias        = 10.0

# ----------------------------------------------------------------------------
# Assumptions of the sizing equations
# ----------------------------------------------------------------------------
# The trigger voltage is VDD_H while the clamp turns on, taken at its
# nominal value although the pulse spike lifts it higher. The contact
# figures give about 0.45 Ohm at 300 fingers of 4 um per device. The cmid
# leakage stands for MS3's n-well junction at ff, 125 C, and RT may draw
# rt_share of MP1's pull-up current during a hit.

[assumptions]
release_current    = "1 uA"
trigger_voltage    = "3.3 V"
pullup_share       = 0.5
contact_resistance = "185 Ohm"
cuts_per_strip     = 11
cmid_leakage       = "10 pA"
keeper_drop        = "50 mV"
top_rise           = "50 mV"
rt_share           = 0.01
rail_gap           = "1.8 V"
r2_time            = "1 ns"
rm_resistance      = "150 kOhm"
segment_length     = "20 um"

# ----------------------------------------------------------------------------
# Overrides of computed sizes
# ----------------------------------------------------------------------------
# Each replaces part of a computed size in the sizes file, for a reason
# that the sizing equations do not see. The pulse peaks quoted below are
# schematic runs of the pulse bench with the other sizes as computed.

[overrides.mp1_spike]
device  = "MP1"
w       = "5 um"
l       = "0.18 um"
fingers = 24
reason  = """\
    The pull-up equation charges the clamp gates within half of the turn-on \
    limit, but the pulse peak is a spike in the first nanosecond, which static \
    equations cannot see. At ss 125 C the peak was 12.3 V with one 5/0.5 um \
    finger, 5.09 V with 16 fingers of 5/0.18 um and 4.74 V with the first \
    cut's 24."""

[overrides.mp2_spike]
device  = "MP2"
fingers = 20
reason  = """\
    MP2 drives the lower clamp gate through the same spike. At ss 125 C the \
    peak was 6.31 V with one finger and 4.75 V with two. The first cut's 20 \
    fingers are kept, because the power-up leakage of MP2 at 125 C was \
    measured with them."""

[overrides.r2_shortest]
device = "R9"
l      = "0.51 um"
reason = """\
    The equation bounds R2 only from above. R2 is drawn at the shortest length \
    that Magic allows, about 1.6 kOhm at tt 27 C, because a lower R2 holds \
    bias down harder while top couples MP2's gate up during a pulse."""

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# First cut from the plan's schematic runs, kept until the sizing tool
# replaces it. Transistors are given per finger, so the total width is
# w times fingers. R1 and the MiM pair set tau near 1 us at tt, 27 C.
#
# R2 is about 1.6 kOhm. MP2's gate capacitance couples its gate (bias)
# up with top during a pulse, and a 3.6 kOhm R2 let bias reach 3.5 V and
# cut MP2 off, which raised the pulse spike above 5 V on the schematic.
# Its length is 0.51 um, because the drawn body of res_xhigh_po is
# 0.16 um shorter than l and Magic's rules need at least 0.35 um.

[sizes]
first_cut = true

[sizes.MT]
w       = "4 um"
l       = "0.15 um"
fingers = 300

[sizes.MB]
w       = "4 um"
l       = "0.15 um"
fingers = 300

# MP1 is 0.18 um long. At 0.15 um the block drew 10.4 uA from VDD_H at ff,
# 125 C with 1.8 V between the rails, the edge of the power sequence rule,
# almost all of it MP1's off-state current. At 0.18 um it drew 0.6 uA. Four
# more fingers keep MP1's pull-up.
[sizes.MP1]
w       = "5 um"
l       = "0.18 um"
fingers = 24

[sizes.MP2]
w       = "5 um"
l       = "0.5 um"
fingers = 20

[sizes.MK]
w       = "2 um"
l       = "0.5 um"
fingers = 1

[sizes.MR]
w       = "5 um"
l       = "0.15 um"
fingers = 4

[sizes.MS]
w       = "0.5 um"
l       = "4 um"
fingers = 1

[sizes.R1]
w        = "0.35 um"
l        = "20 um"
segments = 4

[sizes.RT]
w        = "0.35 um"
l        = "23 um"
segments = 3

[sizes.R2]
w        = "0.69 um"
l        = "0.51 um"
segments = 1

# RM bleeds the coupling current that VDD_H's ramp puts into mid through
# the deep n-well and MT's drain junctions. Without it, mid rose above top.
# It is about 150 kOhm, because 590 kOhm let mid reach 2.0 V when VDD_H
# stepped from 1.8 V to 3.3 V in 3 us with VDD held at 1.8 V.
[sizes.RM]
w        = "0.35 um"
l        = "10 um"
segments = 2

[sizes.C1]
w = "41 um"
l = "41 um"

[sizes.C2]
w = "41 um"
l = "41 um"
