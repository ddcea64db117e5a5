# The locked part of tests/cases/crossings/config/cayda.toml: its own values, unlike the project's.
kind = "models"
kit = "sky130"

[models]
no_liberty = "test"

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

[[spec]]
name = "dnl"
figure = "ramp.dnl_lsb"
max = 0.5
samples = 5
corners = ["tt", "ss_cold"]

[[spec]]
name = "zout"
figure = "zout.zdiff_mohm"
min = 2.5
unit = "MOhm"

[[spec]]
name = "zout_stretch"
figure = "zout.zdiff_mohm"
min = 7.0
stretch = true

[[spec]]
name = "settle"
figure = "step.settle_ns"
max = 300
unit = "ns"

[[spec]]
name = "ifs"
figure = "step.ifs_ua"
min = 30.0
max = 34.0   # the band
unit = "uA"

[[spec]]
name = "power"
figure = "tone.power_uw"
max = 150
corners = ["tt"]
reason = "test"
