# ==============================================================================
# crossings.toml -- one-corner configuration for the table's tests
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

# ---- corner ------------------------------------------------------------------
[[corner]]
name    = "x_a"
process = "ff"
vdd     = 1.14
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
name   = "function"
figure = "func.fired"
min    = 1
at     = {range_b = [0, 1]}

[[spec]]
name   = "rin"
figure = "rin.rin_ohm"
max    = 25
unit   = "ohm"
at     = {range_b = [0, 1]}

[[spec]]
name   = "pm_driver"
figure = "cmfb.pm_deg"
min    = 55
unit   = "deg"
