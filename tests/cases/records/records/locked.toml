# The locked corners of the gain table's cases: the demo's tt and a slow, hot corner
include = "signoff/demo.toml"

[[corner]]
name = "hot"
process = "ss"
hbt = "wcs"
res = "bcs"
cap = "bcs"
vdd = 1.43
temp = 85
params = {vdd_ctrl = 1.08}
