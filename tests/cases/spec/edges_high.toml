# expect: ok
block = "telescopic_ota"
kit = "sky130"
limits = "tests/cases/limits/edges_high.toml"

[stage]
bits_after = 16
sample_rate = "1 GS/s"
reference = "1.98 V"
cs = "100 pF"
cf = "100 pF"
load = "100 pF"
supply = "1.98 V"
temperatures = ["27 °C", "150 °C"]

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
