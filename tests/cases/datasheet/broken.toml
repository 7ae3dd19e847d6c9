include = "tests/cases/datasheet/unit.limits.toml"

[[spec]]
name = "gain"
min = 0.39
unit = "mA
