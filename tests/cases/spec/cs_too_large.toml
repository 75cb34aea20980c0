# expect: stage.cs: '100.1 pF' is above 100 pF
block = "telescopic_ota"
kit = "sky130"
limits = "signoff/telescopic_ota.limits.toml"

[stage]
bits_after = 8
sample_rate = "50 MS/s"
reference = "0.5 V"
cs = "100.1 pF"
cf = "1 pF"
load = "0.5 pF"
supply = "1.8 V"
temperatures = ["-40 C", "27 C", "125 C"]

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
