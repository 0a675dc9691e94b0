# Test input for measure.margins: a configuration that includes limits.toml.
include = "tests/cases/margins/limits.toml"

[[bench]]
name = "osc"

[[bench]]
name = "div"

[[spec]]
name = "edge"
figure = "osc.edge_ps"
max = 15
unit = "ps"
