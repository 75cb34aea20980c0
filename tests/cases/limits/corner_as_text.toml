# expect: corner: must be one or more [[corner]] tables
kind = "analog"
kit = "sky130"
corner = "tt"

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
