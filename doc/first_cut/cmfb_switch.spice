cmfb transmission gate on-resistance
.param vdd=1.8

vdd vdd 0 {vdd}
vgn gn 0 {vdd}
vgp gp 0 0
vlevel a 0 1.0
* one cmfb switch as in sizes.toml, fed 1 uA at the level swept
xn b gn a 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
xp b gp a vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
itest 0 b 1u

.control
dc vlevel 0.5 1.3 0.01
let ron_kohm = (v(b) - v(a)) / 1e-6 / 1e3
meas dc worst_kohm max ron_kohm
meas dc at_1v_kohm find ron_kohm at=1.0
* time constant on one c1 of 54 ff
let tau_ns = worst_kohm * 1e3 * 54e-15 * 1e9
print tau_ns
.endc
.end
