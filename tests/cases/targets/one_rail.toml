# ----------------------------------------------------------------------------
# one_rail.toml : a complete 1.8 V clamp target that the reader accepts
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
# Device sizes
# ----------------------------------------------------------------------------

[sizes]
first_cut = true

[sizes.MN]
w       = "4 um"
l       = "0.18 um"
fingers = 500

[sizes.MP1]
w       = "5 um"
l       = "0.2 um"
fingers = 200

[sizes.MN1]
w       = "5 um"
l       = "0.15 um"
fingers = 2

[sizes.MP2]
w       = "5 um"
l       = "0.15 um"
fingers = 8

[sizes.MN2]
w       = "5 um"
l       = "0.15 um"
fingers = 20

[sizes.MP3]
w       = "5 um"
l       = "0.25 um"
fingers = 160

[sizes.MN3]
w       = "2 um"
l       = "0.15 um"
fingers = 1

[sizes.MG]
w       = "2 um"
l       = "0.15 um"
fingers = 1

[sizes.MC]
w       = "5 um"
l       = "1 um"
fingers = 100

[sizes.R1]
w        = "0.35 um"
l        = "10 um"
segments = 2

[sizes.C1]
w = "80 um"
l = "80 um"
