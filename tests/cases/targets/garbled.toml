# ----------------------------------------------------------------------------
# garbled.toml : a target cut off in the middle of a table
# ----------------------------------------------------------------------------

[block]
name = "rail_clamp_2x"
kit  = "sky130A

[operating]
vddh = "3.3 V"
