include = "signoff/demo.toml"

[[corner]]
name = "hot"
process = "ff"
hbt = "bcs"
vdd = 1.43
temp = 85

[[corner]]
name = "cold"
process = "ss"
hbt = "wcs"
vdd = 1.5
temp = 0
params = {pad_side = 3.6e-6}
