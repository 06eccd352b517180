include = "tests/cases/doc_limits.toml"

[[spec]]
name = "offset_held_cold"
figure = "trim.offset_cold_mv"
min = -8
max = 8
unit = "mV"

[[spec]]
name = "offset_held_hot"
figure = "trim.offset_hot_mv"
min = -8
max = 8
unit = "mV"
