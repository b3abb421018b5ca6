# Two crossings of a study, for tests/crossings.test
include = "limits.toml"

[[corner]]
name = "x_ss_hot_3v0"
process = "ss"
vdd = 3.0
temp = 85

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[corner]]
name = "x_ff_cold_3v6"
process = "ff"
vdd = 3.6
temp = -40
