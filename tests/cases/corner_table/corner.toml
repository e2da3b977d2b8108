# The corner table's test configuration: a drawn cell, two schematics, deck and command benches.
include = "tests/cases/corner_table/corner.limits.toml"

[library]
cells = ["bias", "core", "buffer"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[bench]]
name = "frame"
deck = "benches/frame.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["bias", "core", "buffer"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "an RTL simulation"

[[spec]]
name = "margin_low_rail"
about = "Phase margin at 3.0 V"
figure = "loop.pm_deg"
min = 60
unit = "deg"
at = {vdd = 3.0}

[[spec]]
name = "logic_errors"
about = "Sequencer mismatches"
figure = "logic.errors"
max = 0
