# Test input for measure.results: a configuration that includes limits.toml.
include = "tests/cases/results/limits.toml"
name = "pll"

[[bench]]
name = "osc"

[[bench]]
name = "loop"

[[bench]]
name = "blocks"

[[spec]]
name = "code_min"
figure = "osc.code_min"
min = 17

[[spec]]
name = "code_max"
figure = "osc.code_max"
max = 58

[[spec]]
name = "window_min"
figure = "pfdcp.tw_min_ps"
min = 17
unit = "ps"

[[spec]]
name = "closing_low"
figure = "loop.closing_ppm"
min = -5
unit = "ppm"

[[spec]]
name = "closing_high"
figure = "loop.closing_ppm"
max = 5
unit = "ppm"
