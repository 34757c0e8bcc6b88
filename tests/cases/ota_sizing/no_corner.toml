kind = "analog"

[[spec]]
name = "dc_gain"
min = 40
