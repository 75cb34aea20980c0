# expect: [operating]: 'vcm' = 1.981 is above 1.98
block = "tiny_ota"
ports = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias",
         "phi1", "phi1_b", "phi2", "phi2_b", "cmfb"]

[unit]
nfet_w = 4.0
pfet_w = 4.0

[operating]
vdd = 1.8
vcm = 1.981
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

[cmfb]
c1_w = 2.0
c1_l = 2.0
c2_w = 30.0
c2_l = 30.0
switch_l = 0.15
switch_nfet_fingers = 1
switch_pfet_fingers = 1
