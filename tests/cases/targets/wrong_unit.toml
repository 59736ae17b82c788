# ----------------------------------------------------------------------------
# wrong_unit.toml : VDD given in amperes
# ----------------------------------------------------------------------------

[block]
name = "rail_clamp_2x"
kit  = "sky130A"

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

[operating]
vddh          = "3.3 V"
vdd           = "1.8 A"
pulse_current = "1 A"
pulse_width   = "100 ns"
pulse_edge    = "2 ns"
powerup_time  = "1 ms"

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# First cut from the plan's schematic runs, kept until the sizing tool
# replaces it. Transistors are given per finger, so the total width is
# w times fingers. R1 and the MiM pair set tau near 1 us at tt, 27 C.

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

[sizes.MP1]
w       = "5 um"
l       = "0.15 um"
fingers = 20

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

[sizes.RM]
w        = "0.35 um"
l        = "20 um"
segments = 4

[sizes.C1]
w = "41 um"
l = "41 um"

[sizes.C2]
w = "41 um"
l = "41 um"
