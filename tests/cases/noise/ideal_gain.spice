ideal differential gain stage with noisy resistors, for the referral of benches/noise.spice
.param gain=100 rin=1k rout=1u

* v(outp,outn) = gain*(v(inp) - v(inn)). Only rin, in series with inp, and rout, in series with outp, are noisy
.subckt ideal inp inn outp outn
rin inp gate {rin}
ep drivep 0 gate inn {gain/2}
en outn 0 gate inn {-gain/2}
rout drivep outp {rout}
.ends

xdut inp inn outp outn ideal

* source arrangement of benches/noise.spice

* dc levels for the inputs, which the bench takes from its outputs
rbiasp inp 0 1G noisy=0
rbiasn inn 0 1G noisy=0

* control section of benches/noise.spice
.end
