# Synthetic limits for the datasheet tests, not the DECANT specification
kind = "models"
kit = "sky130"

[[spec]]
name = "active_current"
figure = "active.idd_ua"
max = 20
unit = "uA"
corners = ["tt"]
reason = "synthetic"
about = "synthetic supply current"

[[spec]]
name = "gm_flatness"
figure = "gm1.gm_dev_pct"
max = 1.5
unit = "%"
about = "synthetic gm flatness"

[[spec]]
name = "sndr"
figure = "sndr.sndr_db"
min = 66
unit = "dB"
about = "synthetic SNDR from the model"

[[spec]]
name = "model_agreement"
figure = "model_dc.mean_diff"
min = -0.01
max = 0.01
corners = ["tt"]
reason = "synthetic"
about = "synthetic row with no bench"

[[spec]]
name = "logic_bench"
figure = "seq_bench.failures"
max = 0
corners = ["tt"]
reason = "synthetic"
about = "synthetic logic row"
