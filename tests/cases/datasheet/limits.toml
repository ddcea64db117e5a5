# A small limits file for tests/datasheet.test, in the form of the locked limits files: three
# corners and rows of each kind of source (written for the test, not a lock).
kind = "models"
kit = "nokit"

[models]
no_liberty = "a test"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"          # a comment after a value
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
name = "dnl"
figure = "ramp.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 2
corners = ["tt", "ss_cold"]
about = "largest |DNL| of the ramp, with a # in the text"

[[spec]]
name = "settle"
figure = "step.settle_ns"
max = 250
unit = "ns"
about = "full-scale step settling"

[[spec]]
name = "ifs"
figure = "step.ifs_ua"
min = 29.44
max = 34.56
unit = "uA"
about = "full-scale current"

[[spec]]
name = "sfdr"
figure = "model.sfdr_dbc"
min = 50
unit = "dBc"
samples = 2
corners = ["tt"]
reason = "a test row at one corner"
about = "the model's SFDR"

[[spec]]
name = "sfdr_stretch"
figure = "model.sfdr_dbc"
min = 58
unit = "dBc"
samples = 2
corners = ["tt"]
stretch = true
reason = "a test row at one corner"
about = "stretch goal for the same figure"

[[spec]]
name = "model_match"
figure = "model.error_lsb"
max = 0.25
unit = "LSB"
about = "the model against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "count"
corners = ["tt"]
reason = "a logic simulation is judged once"
about = "mismatched outputs"

[[spec]]
name = "flow_period"
figure = "flow.period_ns"
max = 500
unit = "ns"
corners = ["tt"]
reason = "the flow is judged once"
about = "clock period"
