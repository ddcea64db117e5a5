# The scratch limits file of a crossings run, written by hand for tests/crossings.test.
kind = "models"
kit = "sky130"

[[corner]]
name = "x_ss_hv"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "x_ff_lv"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "zout"
figure = "zout.zdiff_mohm"
min = 1.0
unit = "MOhm"

[[spec]]
name = "settle"
figure = "step.settle_ns"
max = 250
unit = "ns"

[[spec]]
name = "ifs"
figure = "step.ifs_ua"
min = 29.44
max = 34.56
unit = "uA"

[[spec]]
name = "zout_stretch"
figure = "zout.zdiff_mohm"
min = 3.0
unit = "MOhm"
stretch = true
