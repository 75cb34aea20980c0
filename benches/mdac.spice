telescopic_ota in the 50 MS/s flip-around 1.5-bit mdac, vin = 0 with d = -1 amplified after a -0.5 V hold
.include ../netlist/telescopic_ota.spice
.param vdd=1.8 vsw=1.8 vcm=1.0 vicm=1.0 ibias=30u
.param vref=0.5 vhold=-0.5 vin=0 d=-1
.param tper=20n tnov=0.3n tedge=0.1n tearly=0.2n thold=40n pre=0
.param t1={tper/2 - tnov - tedge} t1e={t1 - tearly} t2={tper - tnov - tedge}
.param tlast={(1 + pre)*tper + tper/2} tend={tlast + thold}
.csparam tlast={tlast}
.csparam tper={tper}
.csparam tend={tend}
.csparam vcm={vcm}
.csparam vref={vref}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
vref vcm 0 {vcm}
vicm icm 0 {vicm}

* the switches run from their own supply, so their charge stays out of the vdd current
vsw vsw 0 {vsw}

* stage input and dac levels; the cs on inn drives outp, so its level carries +d
vainp ainp 0 {vcm + vin/2}
vainn ainn 0 {vcm - vin/2}
vdaca daca 0 {vcm + d*vref/2}
vdacb dacb 0 {vcm - d*vref/2}

* non-overlapping clocks with phi1 high at the start; phi1e opens the input-side reset first. After one
* regular period and one more phi1, phi2 stays high for the measured phase. pre puts that many more periods
* in front: the main sources start pre*tper later, and the two pulse trains in series with each, the second
* delayed by pre*tper and of opposite sign, clock those periods. The complements are sources of their own,
* because klu took 25 newton steps a time point with them as controlled sources
vphi1 phi1 q1 pwl(0 {vsw} {t1} {vsw} {t1 + tedge} 0 {tper} 0 {tper + tedge} {vsw} {tper + t1} {vsw}
+ {tper + t1 + tedge} 0) td={pre*tper}
vphi1b phi1_b q1b pwl(0 0 {t1} 0 {t1 + tedge} {vsw} {tper} {vsw} {tper + tedge} 0 {tper + t1} 0
+ {tper + t1 + tedge} {vsw}) td={pre*tper}
vphi1e phi1e q1e pwl(0 {vsw} {t1e} {vsw} {t1e + tedge} 0 {tper} 0 {tper + tedge} {vsw} {tper + t1e} {vsw}
+ {tper + t1e + tedge} 0) td={pre*tper}
vphi1eb phi1e_b q1eb pwl(0 0 {t1e} 0 {t1e + tedge} {vsw} {tper} {vsw} {tper + tedge} 0 {tper + t1e} 0
+ {tper + t1e + tedge} {vsw}) td={pre*tper}
vphi2 phi2 q2 pwl(0 0 {tper/2} 0 {tper/2 + tedge} {vsw} {t2} {vsw} {t2 + tedge} 0 {1.5*tper} 0
+ {1.5*tper + tedge} {vsw}) td={pre*tper}
vphi2b phi2_b q2b pwl(0 {vsw} {tper/2} {vsw} {tper/2 + tedge} 0 {t2} 0 {t2 + tedge} {vsw} {1.5*tper} {vsw}
+ {1.5*tper + tedge} 0) td={pre*tper}
vq1 q1 r1 pulse(0 {-vsw} {t1} {tedge} {tedge} {tper - t1 - tedge} {tper})
vq1x r1 0 pulse(0 {vsw} {t1 + pre*tper} {tedge} {tedge} {tper - t1 - tedge} {tper})
vq1b q1b r1b pulse(0 {vsw} {t1} {tedge} {tedge} {tper - t1 - tedge} {tper})
vq1bx r1b 0 pulse(0 {-vsw} {t1 + pre*tper} {tedge} {tedge} {tper - t1 - tedge} {tper})
vq1e q1e r1e pulse(0 {-vsw} {t1e} {tedge} {tedge} {tper - t1e - tedge} {tper})
vq1ex r1e 0 pulse(0 {vsw} {t1e + pre*tper} {tedge} {tedge} {tper - t1e - tedge} {tper})
vq1eb q1eb r1eb pulse(0 {vsw} {t1e} {tedge} {tedge} {tper - t1e - tedge} {tper})
vq1ebx r1eb 0 pulse(0 {-vsw} {t1e + pre*tper} {tedge} {tedge} {tper - t1e - tedge} {tper})
vq2 q2 r2 pulse(0 {vsw} {tper/2} {tedge} {tedge} {t2 - tper/2 - tedge} {tper})
vq2x r2 0 pulse(0 {-vsw} {tper/2 + pre*tper} {tedge} {tedge} {t2 - tper/2 - tedge} {tper})
vq2b q2b r2b pulse(0 {-vsw} {tper/2} {tedge} {tedge} {t2 - tper/2 - tedge} {tper})
vq2bx r2b 0 pulse(0 {vsw} {tper/2 + pre*tper} {tedge} {tedge} {t2 - tper/2 - tedge} {tper})

xdut vdd vss xinp xinn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb telescopic_ota

* clock-boosted switch driver (Brooks): cboot charges to vsw while clkn is high, then stands on the level of a
* between gate g and a, so the switch's gate-source voltage stays near vsw whatever the level it passes
.subckt boost a g clkn vsw
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcharge top g vsw top sky130_fd_pr__pfet_01v8 w=4 l=0.15
xbottom bot clkn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xlevel bot g a 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xgate g clkn top top sky130_fd_pr__pfet_01v8 w=4 l=0.15
xoff g clkn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends

* phi1: both ota inputs reset to vicm, cs and cf sample the input
xbrst icm grst phi1e_b vsw boost
xrstn xinn grst icm 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xrstp xinp grst icm 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xbina ainp gina phi1_b vsw boost
xsinsa bsa gina ainp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xsinfa bfa gina ainp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xbinb ainn ginb phi1_b vsw boost
xsinsb bsb ginb ainn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xsinfb bfb ginb ainn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2

* phi2: cs to its dac level, cf flipped around to the output; both sit in the loop
xbdaca daca gdaca phi2_b vsw boost
xsdaca bsa gdaca daca 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xbdacb dacb gdacb phi2_b vsw boost
xsdacb bsb gdacb dacb 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xbfa outp gfa phi2_b vsw boost
xsfa bfa gfa outp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xbfb outn gfb phi2_b vsw boost
xsfb bfb gfb outn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4

* cs = cf = 1 pF and cl = 0.5 pF per side
xcsa xinn bsa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfa xinn bfa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsb xinp bsb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfb xinp bfb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* previous residue, held in phi1 by one floating source between the outputs, so the common mode stays the cmfb's
vhold holdp holdn {vhold}
shp outp holdp phi1 0 hold
shn outn holdn phi1 0 hold
.model hold sw vt={vsw/2} vh=0.1 ron=100 roff=1e12

* operating point at the cmfb's own steady state (cmfb = cmref + output common mode - vcm). The servo path is
* closed for the operating point only and opens at 10 ps. Through a 1 GH inductor, as planned, klu took 26
* newton steps a time point on the rc netlist, and a 1 Gohm path left 4 mV of leakage drop on cmfb at tt 27 C
ecmfb servo 0 value={v(xdut.cmref) + (v(outp) + v(outn))/2 - v(vcm)}
sservo servo cmfb release 0 servo
vrelease release 0 pwl(0 1 10p 0)
.model servo sw vt=0.5 vh=0 ron=1 roff=1e15

.tran 50p {tend}
.option klu

.control
save v(outp) v(outn) v(phi2) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) vdd#branch
run
write mdac.raw v(outp) v(outn) v(phi2) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2)

let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2

* the measured phase is the held one; the settled value is read at its end
meas tran edge when v(phi2)=0.9 rise=last
meas tran fall when v(phi2)=0.9 fall=last
let tcm = fall - 0.1n
let tcm2 = tcm + tper
meas tran start find vd at=$&tlast
let tfinal = tend - 0.1n
meas tran final find vd at=$&tfinal
let error = abs(vd - final)
meas tran last_out when error=1m cross=last
let settle_ns = (last_out - edge)*1e9
let final_error_mv = (final - vref)*1000

meas tran cm_regular find cm at=$&tcm
meas tran cm_held find cm at=$&tcm2
let cm_error_mv = abs(cm_regular - vcm)*1000
let cm_drift_mv = (cm_held - cm_regular)*1000

let tidd0 = tlast - 1.5*tper
let tidd1 = tlast + tper/2
meas tran idd_avg avg vdd#branch from=$&tidd0 to=$&tidd1
let idd_ma = -idd_avg*1000

let step = final - start
let level20 = start + 0.2*step
let level80 = start + 0.8*step
meas tran t20 when vd=$&level20 rise=1 from=$&edge
meas tran t80 when vd=$&level80 rise=1 from=$&edge
let slew_v_per_us = 0.6*step/(t80 - t20)/1e6

* booster outputs: nmos boosters dip and pmos boosters rise while the input pair slews
meas tran gn1_final find v(xdut.gn1) at=$&tfinal
meas tran gn2_final find v(xdut.gn2) at=$&tfinal
meas tran gp1_final find v(xdut.gp1) at=$&tfinal
meas tran gp2_final find v(xdut.gp2) at=$&tfinal
meas tran gn1_low min v(xdut.gn1) from=$&edge to=$&tend
meas tran gn2_low min v(xdut.gn2) from=$&edge to=$&tend
meas tran gp1_high max v(xdut.gp1) from=$&edge to=$&tend
meas tran gp2_high max v(xdut.gp2) from=$&edge to=$&tend
let dip_n = max(gn1_final - gn1_low, gn2_final - gn2_low)
let dip_p = max(gp1_high - gp1_final, gp2_high - gp2_final)
let booster_dip_mv = max(dip_n, dip_p)*1000

* pairwise greatest of the four distances from the settled levels
let off_gn1 = abs(v(xdut.gn1) - gn1_final)
let off_gn2 = abs(v(xdut.gn2) - gn2_final)
let off_gp1 = abs(v(xdut.gp1) - gp1_final)
let off_gp2 = abs(v(xdut.gp2) - gp2_final)
let off_n = (off_gn1 + off_gn2 + abs(off_gn1 - off_gn2))/2
let off_p = (off_gp1 + off_gp2 + abs(off_gp1 - off_gp2))/2
let off_booster = (off_n + off_p + abs(off_n - off_p))/2
meas tran booster_back when off_booster=5m cross=last from=$&edge
let booster_recovery_ns = (booster_back - edge)*1e9

print settle_ns final_error_mv cm_error_mv cm_drift_mv idd_ma slew_v_per_us booster_dip_mv booster_recovery_ns
.endc
.end
