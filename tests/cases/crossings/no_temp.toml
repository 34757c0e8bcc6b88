[[corner]]
name = "slow_low"
process = "ss"
vdd = 3.0
params = {iref_scale = 0.8}
