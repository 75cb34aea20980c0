# expect: ok
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"
