# The drawn block's limits for tests/datasheet.test (kind analog): one row, the same corners.
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "array_zout"
figure = "array_zout.zdiff_mohm"
min = 1.0
unit = "MOhm"
about = "the drawn array alone"
