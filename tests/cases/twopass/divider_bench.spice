divider bench for the two-pass runner
.include divider.spice
.param vdd=1.8
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss out divider
.control
op
let half_mv = 1000*v(out)
print half_mv
.endc
.end
