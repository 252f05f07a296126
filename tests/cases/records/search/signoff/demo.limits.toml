kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {vdd_ctrl = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 1.43
temp = 0
params = {vdd_ctrl = 1.08}

[[spec]]
name = "gain"
figure = "rx.gain_high_db"
min = 12
max = 15
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "power"
figure = "rx.power_mw"
max = 70
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "Supply power"

[[spec]]
name = "stress"
figure = "stress.vce_max_v"
max = 1.6
unit = "V"
at = {vdd = 1.57}
about = "Largest Vce"
