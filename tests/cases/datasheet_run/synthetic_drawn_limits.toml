# Synthetic limits of the drawn cell for the datasheet tests
kind = "analog"
kit = "sky130"

[[spec]]
name = "gm_flatness_drawn"
figure = "gm1.gm_dev_pct"
max = 1.5
unit = "%"
about = "synthetic gm flatness of the drawn cell"
