include = "signoff/demo.toml"

[[corner]]
name = "hot_low"
process = "ff"
hbt = "bcs"
vdd = 1.43
temp = 85
params = {vdd_ctrl = 1.08}

[[corner]]
name = "pad"
process = "tt"
vdd = 1.5
temp = 27
params = {vdd_ctrl = 1.2, pad_side = 3.6e-6}
