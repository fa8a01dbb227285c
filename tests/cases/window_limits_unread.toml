[[spec]]
name = "peak_current"
figure: "pulse.peak_ratio"
max = 1.6
