kind = "analog"
[[spec]]
name = "peak_current"
