include = "tests/cases/datasheet/absent.limits.toml"

[[spec]]
name = "gain"
figure = "conversion_gain.fund_fs_ma"
min = 0.39
unit = "mA"
