# The trim loop record's configuration for the tests, on the search cases' conditions
include = "records/combinations.toml"

[[bench]]
name = "trim_loop"
command = "python3 benches/trim_loop.py"

[[spec]]
name = "trim_loop_code"
figure = "trim_loop.code_error"
min = -1
max = 1
about = "Code error of the search"

[[spec]]
name = "trim_loop_gain"
figure = "trim_loop.loop_gain_db"
min = 12
max = 15
unit = "dB"
about = "Gain at the search's code"

[[spec]]
name = "trim_loop_mismatch"
figure = "trim_loop.loop_gain_db"
min = 12
max = 15
unit = "dB"
samples = 3
corners = ["tt", "ss_cold"]
reason = "typical and slow cold"
about = "Gain at the search's code over mismatch"
