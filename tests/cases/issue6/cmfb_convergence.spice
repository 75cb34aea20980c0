cmfb convergence from preset with a 50 mV replica error, symmetric-load SC CMFB around an ideal transconductor
* run: python3 tests/cases/issue6/cmfb_convergence.py (checks the figures), or ngspice -b cmfb_convergence.spice here

.param vdd=1.8 vcm=1.0 vneed=0.6 replica_error=0.05
.param c1=50f c2=200f cgate=0.64p cload=1p gm=4m
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vneed need 0 {vneed}
vcmref cmref 0 {vneed + replica_error}

* clocks, 50 MS/s, phi1 first
vphi1 phi1 0 pulse(1.8 0 9.5n 0.1n 0.1n 10.3n 20n)
vphi2 phi2 0 pulse(0 1.8 10n 0.1n 0.1n 9.3n 20n)
.model switch sw vt=0.9 vh=0 ron=100 roff=1e13

* ota as ideal transconductor, mp gate on cmfb
gloadp 0 outp need cmfb {gm}
gloadn 0 outn need cmfb {gm}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cgate cmfb 0 {cgate}

* level-shift capacitors
c2p cmfb outp {c2}
c2n cmfb outn {c2}

* set a: charges on phi1, shares on phi2
c1ap tap bap {c1}
c1an tan ban {c1}
sapr tap cmref phi1 0 switch
sapv bap vcm phi1 0 switch
sanr tan cmref phi1 0 switch
sanv ban vcm phi1 0 switch
sapf tap cmfb phi2 0 switch
sapo bap outp phi2 0 switch
sanf tan cmfb phi2 0 switch
sano ban outn phi2 0 switch

* set b: charges on phi2, shares on phi1
c1bp tbp bbp {c1}
c1bn tbn bbn {c1}
sbpr tbp cmref phi2 0 switch
sbpv bbp vcm phi2 0 switch
sbnr tbn cmref phi2 0 switch
sbnv bbn vcm phi2 0 switch
sbpf tbp cmfb phi1 0 switch
sbpo bbp outp phi1 0 switch
sbnf tbn cmfb phi1 0 switch
sbno bbn outn phi1 0 switch

* preset: c2 and set b at the nominal level shift vneed - vcm, set a already on the replica
.ic v(cmfb)={vneed} v(outp)={vcm} v(outn)={vcm}
+ v(tbp)={vneed} v(tbn)={vneed} v(bbp)={vcm} v(bbn)={vcm}
+ v(tap)={vneed + replica_error} v(tan)={vneed + replica_error} v(bap)={vcm} v(ban)={vcm}

.control
set num_threads=1
tran 50p 400n 0 50p uic
let error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
linearize error_mv

* transfer n ends 0.6 ns before the edge at 10*(n+1) ns
let n = 1
while n <= 39
  let error = error_mv[200*n + 188]
  echo transfer $&n error_mv = $&error
  let n = n + 1
end
.endc
.end
