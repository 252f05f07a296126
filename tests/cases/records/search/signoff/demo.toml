include = "signoff/demo.limits.toml"

[[bench]]
name = "rx"
command = "python3 benches/rx.py"

[[bench]]
name = "stress"
command = "python3 benches/stress.py"

[[bench]]
name = "band"
command = "python3 benches/band.py"

[[bench]]
name = "gain"
command = "python3 benches/gain.py"

[[spec]]
name = "band_62"
figure = "band.gain_62_db"
min = 12
max = 15
unit = "dB"
about = "Gain at 62 GHz"

[[spec]]
name = "gain_samples"
figure = "gain.gain_high_db"
min = 12
max = 15
unit = "dB"
samples = 20
corners = ["tt"]
reason = "typical only"
about = "Gain over mismatch"
