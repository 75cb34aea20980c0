amplify phase of the flip-around mdac around a tanh transconductor, D = -1, Vin = 0 after a -0.5 V hold
* run: d=$(mktemp -d) && cp doc/models/settling_tanh.spice $d && cd $d && OMP_NUM_THREADS=1 ngspice -b settling_tanh.spice

.param itail=0.55m gmid=14.5
.param gm={gmid*itail/2}
.param vcm=1.0 vref=0.5 vhold=-0.5 vin=0 d=-1
.param cs=1p cf=1p cin=0.2p cout=0.75p
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* phi2 rises at 5 ns and stays high to the end of the run
vphi1 phi1 0 pulse(1.8 0 4.9n 20p 20p 100n 200n)
vphi2 phi2 0 pulse(0 1.8 5n 20p 20p 100n 200n)
.model switch sw vt=0.9 vh=0 ron=10 roff=1e13

* levels, differential values split about vcm
vinp inp 0 {vcm + vin/2}
vinn inn 0 {vcm - vin/2}
vdacp dacp 0 {vcm + d*vref/2}
vdacn dacn 0 {vcm - d*vref/2}
vholdp holdp 0 {vcm + vhold/2}
vholdn holdn 0 {vcm - vhold/2}
vreset reset 0 {vcm}

csp xp bsp {cs}
csn xn bsn {cs}
cfp xp bfp {cf}
cfn xn bfn {cf}
cinp xp 0 {cin}
cinn xn 0 {cin}
coutp outp 0 {cout}
coutn outn 0 {cout}

* phi1: sample on cs and cf, reset the ota inputs, hold the previous residue
s1sp bsp inp phi1 0 switch
s1sn bsn inn phi1 0 switch
s1fp bfp inp phi1 0 switch
s1fn bfn inn phi1 0 switch
s1xp xp reset phi1 0 switch
s1xn xn reset phi1 0 switch
s1hp outp holdp phi1 0 switch
s1hn outn holdn phi1 0 switch

* phi2: cs to the dac level, cf flipped around to the output
s2sp bsp dacp phi2 0 switch
s2sn bsn dacn phi2 0 switch
s2fp bfp outp phi2 0 switch
s2fn bfn outn phi2 0 switch

* ota: each output takes half the tail current at full swing, no output conductance
bop 0 outp i = -itail/2*tanh(gm*v(xp, xn)/itail)
bon 0 outn i = itail/2*tanh(gm*v(xp, xn)/itail)

.control
set num_threads=1
set filetype=binary
tran 10p 40n 0 10p
let out = v(outp) - v(outn)
meas tran edge when v(phi2)=0.9 rise=1
meas tran last when out=0.499 cross=last
let settle_ns = (last - edge)*1e9
print settle_ns
write settling_tanh.raw v(outp) v(outn) v(phi2)
.endc
.end
