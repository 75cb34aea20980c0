# expect: ok
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "typical"
vdd = 1.8
temp = 27
res = "typ"
cap = "typ"
params = {vddio = 3.0}

[[corner]]
name = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "FF"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[goal]]
figure = "ac.gain_db"
min = 70

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
at = {temp = [-40, 125, -40], vdd = 1.62}

[[spec]]
name = "settling"
figure = "mdac.settle_ns"
max = 8
unit = "ns"
at = {temp = 125}

[[spec]]
name = "settling_ps"
figure = "mdac.settle_ps"
max = 8000
unit = "ps"
corners = ["tt"]
reason = "the slow and fast corners are covered by the settling row"

[[spec]]
name = "offset_mismatch"
figure = "mdac_mc.offset_mv"
max = 3
statistic = "worst"
unit = "mV"
samples = 40

[[spec]]
name = "area"
unit = "um2"
stretch = true
