include = "signoff/demo.limits.toml"

[[bench]]
name = "rx"
command = "python3 benches/rx.py"

[[bench]]
name = "lo_ft"
deck = "benches/lo_ft.sp"

[[bench]]
name = "stress"
command = "python3 benches/stress.py"
