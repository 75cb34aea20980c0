# expect: stage: missing field
block = "telescopic_ota"
kit = "sky130"
limits = "signoff/telescopic_ota.limits.toml"
