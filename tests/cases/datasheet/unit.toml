include = "tests/cases/datasheet/unit.limits.toml"

[[spec]]
name = "gain"
figure = "conversion_gain.fund_fs_ma"
min = 0.39
unit = "mA"
about = "peak output current at full-scale baseband"

[[spec]]
name = "supply"
figure = "conversion_gain.idd_fs_ma"
max = 0.56
unit = "mA"
about = "supply current at full scale"

[[spec]]
name = "spread"
figure = "lo_feedthrough.leak_zero_dbc"
max = -40
unit = "dBc"
samples = 3
corners = ["tt"]
reason = "mismatch is held at the typical corner"
stretch = true
about = "leakage at zero baseband over three mismatch samples"

[[spec]]
name = "imd3"
figure = "two_tone.imd3_dbc"
unit = "dBc"
stretch = true
about = "largest third-order sideband against the weakest main sideband"

[[spec]]
name = "area"
figure = "mixer_unit.area_um2"
max = 589
unit = "um2"
about = "bounding box of the unit"
