# expect: corner.ss.res: must be text, not True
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
temp = 27
res = true
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
at = {temp = [-40, 125]}

[[spec]]
name = "settling"
figure = "mdac.settle_ns"
max = 8
unit = "ns"

[[spec]]
name = "offset_mismatch"
figure = "mdac_mc.offset_mv"
max = 3
statistic = "sigma"
unit = "mV"
samples = 40
stretch = true
