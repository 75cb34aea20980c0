mdac_mc control section on fixed levels
* parameters of benches/mdac_mc.spice
* with vcm = 1 V and cmref = 0.64 V the state s = cmfb - cmref - cm + vcm is 0.2 mV up to 10 ns, -2 mV from
* 12 to 30 ns and -4 mV from 32 ns on. The common mode is 25 mV above vcm at 11.5 ns and 26.2 mV at 31.5 ns,
* and the differential output is 0.6 mV from 6 ns on.

vref vcm 0 1
vcmfb cmfb 0 pwl(0 0.6602 5n 0.6602 6n 0.6652 10n 0.6652 12n 0.663 25n 0.663 26n 0.6642 30n 0.6642 32n 0.6622)
vp outp 0 pwl(0 1.02 5n 1.02 6n 1.0253 25n 1.0253 26n 1.0265)
vn outn 0 pwl(0 1.02 5n 1.02 6n 1.0247 25n 1.0247 26n 1.0259)
vshift shift 0 0
rshift shift 0 1k

.subckt levels
vcmref cmref 0 0.64
.ends
xdut levels

* control section of benches/mdac_mc.spice
.end
