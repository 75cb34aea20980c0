charge sharing at the phi2 edge of the flip-around mdac, three inputs with a +0.5 V residue after a -0.5 V hold
* run: python3 tests/cases/issue6/charge_sharing.py (checks the figures), or ngspice -b charge_sharing.spice here

.param vcm=1.0 vref=0.5 vhold=-0.5
.param cs=1p cf=1p cin=0.2p cout=0.75p
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vphi1 phi1 0 pulse(1.8 0 4.9n 20p 20p 10n 20n)
vphi2 phi2 0 pulse(0 1.8 5n 20p 20p 10n 20n)
.model switch sw vt=0.9 vh=0 ron=10 roff=1e13

* one stage per input, voltages in the subcircuit parameters are differential
* the ota is left out, so the outputs after the edge show the charge sharing alone
.subckt stage outp outn phi1 phi2 vin=0 d=0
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
.ends

xplus outp_plus outn_plus phi1 phi2 stage vin=0.5 d=1
xzero outp_zero outn_zero phi1 phi2 stage vin=0.25 d=0
xminus outp_minus outn_minus phi1 phi2 stage vin=0 d=-1

.control
set num_threads=1
tran 10p 6n 0 10p
let plus = v(outp_plus) - v(outn_plus)
let zero = v(outp_zero) - v(outn_zero)
let minus = v(outp_minus) - v(outn_minus)
meas tran hold_v find plus at=4.8n
meas tran plus_after_v find plus at=6n
meas tran zero_after_v find zero at=6n
meas tran minus_after_v find minus at=6n
.endc
.end
