# ==============================================================================
# demo.limits.toml   Small limits file for the spec table tests
# ==============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 105

[[spec]]
name   = "eye"
figure = "lane.eye_height_mv"
min    = 100
unit   = "mV"
about  = "Eye height at the receiver pad, programmed preset (transistors)"

[[spec]]
name   = "termination"
figure = "lane.term_ohm"
min    = 45
max    = 55
unit   = "ohm"
about  = "Receiver termination after calibration, every corner (transistors)"

[[spec]]
name    = "range"
figure  = "strobe.range_ui"
min     = 1.0
unit    = "UI"
about   = "Strobe delay range over 64 codes (transistors)"
corners = ["ss"]
reason  = "held at one corner"

[[spec]]
name      = "offset"
figure    = "slicer.offset_mv"
min       = -30
max       = 30
unit      = "mV"
about     = "Untrimmed slicer input offset, mean and three sigma (transistors)"
samples   = 4
statistic = "3sigma"

[[spec]]
name   = "training"
figure = "model.train_clocks"
max    = 100000
unit   = "clocks"
about  = "Training from reset to done, in word clocks (model)"

[[spec]]
name    = "gain"
figure  = "model.preset_gain_pct"
min     = 20
stretch = true
unit    = "%"
about   = "Slow-corner eye height of the preset over main-only (model)"
corners = ["ss"]
reason  = "held at one corner"

[[spec]]
name    = "ber"
figure  = "model.log10_ber"
max     = -12
stretch = true
unit    = "log10"
about   = "Estimated bit error rate (model)"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
unit    = "failures"
about   = "Self-checking logic bench around the model, Verilator"
corners = ["tt"]
reason  = "no corner"

[[spec]]
name    = "setup_slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
about   = "Worst setup slack of the routed logic, slow and fast corners"
corners = ["tt"]
reason  = "no corner"
