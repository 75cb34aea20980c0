# expect: spec: must be [[spec]] tables
kind = "analog"
kit = "sky130"
spec = "dc_gain"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
