# expect: ok
block = "telescopic_ota"
kit = "sky130"
limits = "tests/cases/limits/edges_low.toml"

[stage]
bits_after = 1
sample_rate = "1 kS/s"
reference = "1 uV"
cs = "1 fF"
cf = "1 fF"
load = "0 pF"
supply = "1.0 V"
temperatures = ["-55 C", "27 C"]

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
