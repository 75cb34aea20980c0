# expect: [cmfb]: must be a table of fields, not [1, 2]
block = "tiny_ota"
cmfb = [1, 2]
ports = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias",
         "phi1", "phi1_b", "phi2", "phi2_b", "cmfb"]

[unit]
nfet_w = 4.0
pfet_w = 4.0

[operating]
vdd = 1.8
vcm = 1.0
vicm = 1.0
ibias_ua = 10.0

[[device]]
name = "MN"
model = "nfet"
l = 0.5
fingers = 2
pins = { d = "tail", g = "ibias", s = "vss" }

[[device]]
name = "MB0"
model = "nfet"
l = 0.5
fingers = 1
pins = { d = "ibias", g = "ibias", s = "vss" }

[[device]]
name = "MI1"
model = "nfet"
l = 0.15
fingers = 1
pins = { d = "outn", g = "inp", s = "tail" }

[[device]]
name = "MI2"
model = "nfet"
l = 0.15
fingers = 1
pins = { d = "outp", g = "inn", s = "tail" }

[[device]]
name = "MP1"
model = "pfet"
l = 0.5
fingers = 1
pins = { d = "outn", g = "cmfb", s = "vdd" }

[[device]]
name = "MP2"
model = "pfet"
l = 0.5
fingers = 1
pins = { d = "outp", g = "cmfb", s = "vdd" }

[[device]]
name = "MR"
model = "pfet"
l = 0.5
fingers = 1
pins = { d = "cmref", g = "cmref", s = "vdd" }

[[device]]
name = "MRS"
model = "nfet"
l = 0.5
fingers = 1
pins = { d = "cmref", g = "ibias", s = "vss" }

