include = "signoff/lna_sky130.limits.toml"

[[cell]]
name = "wide"
schematic = "tests/cases/wide_signoff/wide.spice"
layout = ""

[[bench]]
name = "current"
deck = "tests/cases/wide_signoff/current.sp"
cell = "wide"
