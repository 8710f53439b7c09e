# Synthetic drawn-cell configuration for the datasheet tests
include = "tests/cases/datasheet_run/synthetic_drawn_limits.toml"

[library]
cells = ["integrator1"]
layout = "build/layout/integrator1.gds"
schematic = "build/netlist/integrator1.spice"

[[bench]]
name = "gm1"
deck = "benches/gm1.sp"
