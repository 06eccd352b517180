include = "tests/cases/doc_limits.toml"

[[spec]]
name = "core_kick"
figure = "kick.shift_mv"
min = -2
max = 2
unit = "mV"
about = "threshold less the tap's own voltage in the full core, every code at 0"
