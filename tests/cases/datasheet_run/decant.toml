# Synthetic configuration for the datasheet tests
include = "tests/cases/datasheet_run/synthetic_limits.toml"

[[cell]]
name = "integrator1"
schematic = "build/netlist/integrator1.spice"
layout = "build/layout/integrator1.gds"
bench = "gm1"
reason = "synthetic"

[[bench]]
name = "active"
deck = "benches/active.sp"

[[bench]]
name = "gm1"
deck = "benches/gm1.sp"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[bench]]
name = "sndr"
command = "true"
cell = ["integrator1", "bias"]

[[bench]]
name = "seq_bench"
command = "true"
no_corners = "synthetic"

[[spec]]
name = "wakeup_clocks"
figure = "wakeup.valid_clocks"
min = 18
max = 18
about = "synthetic project row"
