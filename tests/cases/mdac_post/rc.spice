rc pair in place of the mdac, with the mdac testbench's vectors and settling measurement
* run by tests/test_mdac_post.py, which compares the .meas figure with benches/mdac_post.py

.param tper=20n tedge=0.1n tend=70n
.csparam tend={tend}

* phi2 rises twice, as in the mdac testbench, and the output step follows the last rise
vphi2 phi2 0 pwl(0 0 {tper/2} 0 {tper/2 + tedge} 1.8 {tper - 0.4n} 1.8 {tper - 0.3n} 0 {1.5*tper} 0 {1.5*tper + tedge} 1.8)
vdrive drive 0 pwl(0 -0.5 {1.5*tper} -0.5 {1.5*tper + tedge} 0.5)
xdut drive outp outn rcpair

* each side is 1 k and 1 p, so tau = 1 ns
.subckt rcpair drive outp outn
edrivep drivep 0 value={1.0 + v(drive)/2}
edriven driven 0 value={1.0 - v(drive)/2}
rp drivep outp 1k
rn driven outn 1k
cp outp 0 1p
cn outn 0 1p
egn1 gn1 0 outp 0 1
egn2 gn2 0 outn 0 1
egp1 gp1 0 outp 0 0.5
egp2 gp2 0 outn 0 0.5
.ends

.tran 10p {tend} 0 10p

.control
save v(outp) v(outn) v(phi2) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2)
run
write mdac.raw v(outp) v(outn) v(phi2) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2)
let vd = v(outp) - v(outn)
meas tran edge when v(phi2)=0.9 rise=last
let tfinal = tend - 0.1n
meas tran final find vd at=$&tfinal
let error = abs(vd - final)
meas tran last_out when error=1m cross=last
let settle_ns = (last_out - edge)*1e9
print settle_ns
.endc

.end
