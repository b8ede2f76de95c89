# ==============================================================================
# crossings.toml -- two corners, a row held at one of them
# ==============================================================================
# ---- scope -------------------------------------------------------------------
# read by tools/crossings_table.py only; never simulated
kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "test configuration of the crossings table"

[library]
cells     = ["sn_bias", "sn_buffer", "sn_dac", "sn_disc", "sn_lvds"]
schematic = "circuits/{cell}.spice"

# ---- corners -----------------------------------------------------------------
[[corner]]
name    = "x_a"
process = "ff"
vdd     = 1.14
temp    = 70

[[corner]]
name    = "x_b"
process = "ff"
vdd     = 1.26
temp    = 70

# ---- benches -----------------------------------------------------------------
[[bench]]
name = "rin"
deck = "benches/rin.sp"

[[bench]]
name = "func"
deck = "benches/func.sp"

[[bench]]
name = "cmfb"
deck = "benches/cmfb.sp"

# ---- rows --------------------------------------------------------------------
[[spec]]
name    = "rin"
figure  = "rin.rin_ohm"
max     = 25
unit    = "ohm"
corners = ["x_b"]
reason  = "test: a row held at one corner"
at      = {range_b = [0, 1]}

[[spec]]
name   = "pm_driver"
figure = "cmfb.pm_deg"
min    = 55
unit   = "deg"
