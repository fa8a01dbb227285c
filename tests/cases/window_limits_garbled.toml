[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "peak_current"
figure = "pulse.peak_ratio"
max = 1.6.0
