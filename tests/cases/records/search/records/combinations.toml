include = ["records/crossings.toml", "records/corners.toml"]

[vars]
training = ["tt", "hot_low"]
