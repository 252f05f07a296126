include = "signoff/demo.toml"

[[corner]]
name = "hbt_wcs"
process = "tt"
hbt = "wcs"
vdd = 1.5
temp = 27

[[corner]]
name = "code_0"
process = "tt"
vdd = 1.5
temp = 27
params = {lna_code = 0}
