# ==============================================================================
# drv.limits.toml   Drawn block's limits for the spec table tests
# ==============================================================================

kind = "analog"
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
name   = "hiz"
figure = "driver_hiz.pad_cap_ff"
max    = 140
unit   = "fF"
about  = "Pad capacitance of the high-impedance driver at VTT, every corner (extracted)"
