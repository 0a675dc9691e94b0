# Test input for measure.margins: a limits file with two corners and three rows.
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 6.0
unit = "GHz"

[[spec]]
name = "range_high_stretch"
figure = "osc.fmax_ghz"
min = 7.0
unit = "GHz"
stretch = true

[[spec]]
name = "ratio"
figure = "div.ratio"
min = 15.99
max = 16.01
corners = ["tt"]
