# Test input for measure.results: the locked part of a configuration.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 6.0
unit = "GHz"

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "spur_stretch"
figure = "loop.spur_dbc"
max = -42
unit = "dBc"
stretch = true

[[spec]]
name = "ratio"
figure = "loop.ratio"
min = 15.99
max = 16.01

[[spec]]
name = "jitter"
figure = "blocks.jitter_rms_ps"
max = 4
unit = "ps"
corners = ["ss"]

[[spec]]
name = "bringup"
figure = "blocks.bringup_failures"
max = 0
