# ==============================================================================
# tiny.toml : made-up configuration for the results table tests
# ==============================================================================

include = "signoff/tiny.limits.toml"

[library]
cells     = ["comparator", "sampler"]
schematic = "analog/{cell}.spice"

[[cell]]
name       = "comparator"
layout     = "build/layout/comparator.gds"
parasitics = "c"

[[bench]]
name = "delay"
deck = "bench/delay.sp"
cell = "comparator"

[[bench]]
name = "sfdr"
deck = "bench/sfdr.sp"

[[bench]]
name = "converter"
deck = "bench/converter.sp"

[[bench]]
name    = "model"
command = "bash bench/model.sh"
cell    = ["comparator", "sampler"]

[[bench]]
name       = "flow"
command    = "bash bench/flow.sh"
no_corners = "one flow run"

[[spec]]
name   = "error"
figure = "converter.dc_error_lsb"
max    = 3
unit   = "LSB"
about  = "DC error"
