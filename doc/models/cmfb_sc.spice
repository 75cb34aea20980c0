symmetric-load switched-capacitor cmfb around an ideal transconductor, settling from a preset
* run: OMP_NUM_THREADS=1 ngspice -b doc/models/cmfb_sc.spice

.param c1=50f c2=200f replica_error=0.05
.param vcm=1.0 vneed=0.6 gm=4m cload=1p cgate=0.64p
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

vvcm vcm 0 {vcm}
vneed need 0 {vneed}
vcmref cmref 0 {vneed + replica_error}

* 50 MS/s, phi1 high from the start, phi2 refreshes first at 10 ns
vphi1 phi1 0 pulse(1.8 0 9.5n 0.1n 0.1n 10.3n 20n)
vphi2 phi2 0 pulse(0 1.8 10n 0.1n 0.1n 9.3n 20n)
.model ideal sw vt=0.9 vh=0 ron=100 roff=1e13

* ota common mode, mp gates on cmfb
gp 0 outp need cmfb {gm}
gn 0 outn need cmfb {gm}
clp outp 0 {cload}
cln outn 0 {cload}
cg cmfb 0 {cgate}

c2p cmfb outp {c2}
c2n cmfb outn {c2}

* first c1 set, on the replica in phi1, across c2 in phi2
c1xp xtp xbp {c1}
c1xn xtn xbn {c1}
s1 xtp cmref phi1 0 ideal
s2 xbp vcm phi1 0 ideal
s3 xtn cmref phi1 0 ideal
s4 xbn vcm phi1 0 ideal
s5 xtp cmfb phi2 0 ideal
s6 xbp outp phi2 0 ideal
s7 xtn cmfb phi2 0 ideal
s8 xbn outn phi2 0 ideal

* second c1 set, the other way round
c1yp ytp ybp {c1}
c1yn ytn ybn {c1}
s9 ytp cmref phi2 0 ideal
s10 ybp vcm phi2 0 ideal
s11 ytn cmref phi2 0 ideal
s12 ybn vcm phi2 0 ideal
s13 ytp cmfb phi1 0 ideal
s14 ybp outp phi1 0 ideal
s15 ytn cmfb phi1 0 ideal
s16 ybn outn phi1 0 ideal

* preset at the nominal level vneed - vcm on c2 and the second set, the first set already on the replica
.ic v(cmfb)={vneed} v(outp)={vcm} v(outn)={vcm}
+ v(ytp)={vneed} v(ytn)={vneed} v(ybp)={vcm} v(ybn)={vcm}
+ v(xtp)={vneed + replica_error} v(xtn)={vneed + replica_error} v(xbp)={vcm} v(xbn)={vcm}

.control
set num_threads=1
tran 50p 1.21u 0 50p uic
let error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
linearize error_mv

* refresh n starts at 10n ns and is read at 10n + 9.3 ns, before its phase falls
let n = 1
while n <= 120
  let error = error_mv[200*n + 186]
  echo refresh $&n error_mv = $&error
  let n = n + 1
end
.endc
.end
