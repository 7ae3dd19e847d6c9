kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40

[[spec]]
name = "window"
figure = "bias.vcm_v"
min = 0.9
max = 1.35
unit = "V"
about = "common-mode voltage, inside the range of the mirror"
