# Corners of the gain table's cases: each of hot's factors moved alone from tt and put back alone from hot
include = "records/locked.toml"

[[corner]]
name = "from_tt_mos"
process = "ss"
vdd = 1.5
temp = 27

[[corner]]
name = "from_tt_hbt"
process = "tt"
hbt = "wcs"
vdd = 1.5
temp = 27

[[corner]]
name = "from_tt_passives"
process = "tt"
res = "bcs"
cap = "bcs"
vdd = 1.5
temp = 27

[[corner]]
name = "from_tt_supply"
process = "tt"
vdd = 1.43
temp = 27
params = {vdd_ctrl = 1.08}

[[corner]]
name = "from_tt_temp"
process = "tt"
vdd = 1.5
temp = 85

[[corner]]
name = "back_mos"
process = "tt"
hbt = "wcs"
res = "bcs"
cap = "bcs"
vdd = 1.43
temp = 85
params = {vdd_ctrl = 1.08}

[[corner]]
name = "back_hbt"
process = "ss"
res = "bcs"
cap = "bcs"
vdd = 1.43
temp = 85
params = {vdd_ctrl = 1.08}

[[corner]]
name = "back_passives"
process = "ss"
hbt = "wcs"
vdd = 1.43
temp = 85
params = {vdd_ctrl = 1.08}

[[corner]]
name = "back_supply"
process = "ss"
hbt = "wcs"
res = "bcs"
cap = "bcs"
vdd = 1.5
temp = 85

[[corner]]
name = "back_temp"
process = "ss"
hbt = "wcs"
res = "bcs"
cap = "bcs"
vdd = 1.43
temp = 27
params = {vdd_ctrl = 1.08}
