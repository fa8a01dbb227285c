[[spec]]
name = "peak_current"
figure = "pulse.peak_ratio"
unit = "x"
