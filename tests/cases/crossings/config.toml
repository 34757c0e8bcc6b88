include = "signoff/sc_integrator.toml"

[[corner]]
name = "slow_low"
process = "ss"
vdd = 3.0
temp = -40
params = {iref_scale = 0.8}

[[corner]]
name = "fast_rc"
process = "ff"
vdd = 3.6
temp = 125
res = "high"
cap = "high"
params = {iref_scale = 1.2}
