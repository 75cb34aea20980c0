divider bench that prints nothing
.param vdd=1.8
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss out divider
.control
op
.endc
.end
