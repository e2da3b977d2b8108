# Limits of the corner table's test configuration: one row of each kind of bound.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test configuration of scripts/corner_table.py"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85

[[spec]]
name = "gain_error"
about = "Gain error"
figure = "frame.gain_error_pct"
max = 2
unit = "%"

[[spec]]
name = "margin"
about = "Phase margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "ratio"
about = "Range ratio, mean +- 3 sigma"
figure = "ratio.ratio"
min = 9.9
max = 10.1
samples = 30
statistic = "3sigma"

[[spec]]
name = "current"
about = "Supply current, typical"
figure = "current.idd_ua"
max = 90
unit = "uA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "noise_typ"
about = "Output noise at typical"
figure = "noise.noise_uv"
max = 300
unit = "uV rms"
stretch = true
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "model_agreement"
figure = "model.fs100_error_pct"
max = 1
unit = "%"
