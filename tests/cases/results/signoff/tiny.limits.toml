# ==============================================================================
# tiny.limits.toml : made-up limits for the results table tests
# ==============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.7
temp    = -20

[[spec]]
name   = "delay"
figure = "delay.decision_ns"
cell   = "comparator"
max    = 1.5
unit   = "ns"
about  = "decision time"

[[spec]]
name   = "sfdr"
figure = "sfdr.sfdr_db"
min    = 68
unit   = "dB"
about  = "sampler SFDR"

[[spec]]
name    = "noise"
figure  = "delay.noise_mv"
max     = 0.5
unit    = "mV rms"
stretch = true
about   = "comparator noise"

[[spec]]
name   = "sndr"
figure = "model.sndr_db"
min    = 56
unit   = "dB"
about  = "model SNDR"

[[spec]]
name    = "slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "one flow run"
about   = "setup slack"

[[spec]]
name   = "agreement"
figure = "model_dc.agreement_lsb"
max    = 1
unit   = "LSB"
about  = "model against transistors"
