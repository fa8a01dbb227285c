[[spec]]
name = "peak_current"
figure = "steering.peak_ratio_early"
max = 1.6
