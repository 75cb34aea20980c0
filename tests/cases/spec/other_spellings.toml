# expect: ok
block = "telescopic_ota"
kit = "sky130"
limits = "signoff/telescopic_ota.limits.toml"

[stage]
bits_after = 8
sample_rate = "0.05GS/s"
reference = "500 mV"
cs = "1e-12 F"
cf = "1000 fF"
load = "0.0005 nF"
supply = "1.8 V"
temperatures = ["125 °C", "-40.0 C", "+27 C"]

[[stage.corner]]
name = "tt"
process = "tt"

[[stage.corner]]
name = "ss"
process = "ss"
res = "high"
cap = "high"

[[stage.corner]]
name = "ff"
process = "ff"
res = "low"
cap = "low"
