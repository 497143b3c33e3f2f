kind = "analog"

[[spec]]
name = "phase_range"
min = 45
