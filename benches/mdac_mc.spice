telescopic_ota in a short mdac run for mismatch, a zero-input phase (d = 0) and then a regular phase (d = -1)
.include ../netlist/telescopic_ota.spice
.param vdd=1.8 vsw=1.8 vcm=1.0 vicm=1.0 ibias=30u
.param vref=0.5 vhold=-0.5 vin=0 ratio=0.64
.param tper=20n tnov=0.3n tedge=0.1n tearly=0.2n tfirst=1.6n pre=0
.param pairs={pre} t2={tper/2 - tnov - tedge} tdac={tfirst + 0.75*tper}
.param tone={tfirst + tper - 0.1n} ttwo={tone + tper} tzero={tfirst + tper/2 - 0.1n + 2*pairs*tper}
.param tread={tzero + tper} tend={tread + 0.2n}
.csparam tfirst={tfirst}
.csparam tone={tone}
.csparam ttwo={ttwo}
.csparam tzero={tzero}
.csparam tread={tread}
.csparam tend={tend}
.csparam vcm={vcm}
.csparam ratio={ratio}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
vref vcm 0 {vcm}
vicm icm 0 {vicm}
vsw vsw 0 {vsw}

* stage input at zero; the decision is d = 0 in the first amplify phase of every pair and d = -1 in the second,
* changed in the middle of the phi1 before it
vainp ainp 0 {vcm + vin/2}
vainn ainn 0 {vcm - vin/2}
vdaca daca 0 pulse({vcm} {vcm - vref/2} {tdac} {tedge} {tedge} {tper - tedge} {2*tper})
vdacb dacb 0 pulse({vcm} {vcm + vref/2} {tdac} {tedge} {tedge} {tper - tedge} {2*tper})

* clocks of mdac.spice, with the first phi1 cut to tfirst because the operating point is already that phase.
* pre puts that many more pairs of periods in front of the two that are read
vphi1 phi1 0 pulse({vsw} 0 {tfirst} {tedge} {tedge} {tper/2 + tnov} {tper})
vphi1b phi1_b 0 pulse(0 {vsw} {tfirst} {tedge} {tedge} {tper/2 + tnov} {tper})
vphi1e phi1e 0 pulse({vsw} 0 {tfirst - tearly} {tedge} {tedge} {tper/2 + tnov + tearly} {tper})
vphi1eb phi1e_b 0 pulse(0 {vsw} {tfirst - tearly} {tedge} {tedge} {tper/2 + tnov + tearly} {tper})
vphi2 phi2 0 pulse(0 {vsw} {tfirst + tnov + tedge} {tedge} {tedge} {t2 - tedge} {tper})
vphi2b phi2_b 0 pulse({vsw} 0 {tfirst + tnov + tedge} {tedge} {tedge} {t2 - tedge} {tper})

xdut vdd vss xinp xinn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb telescopic_ota

* clock-boosted switch driver of mdac.spice
.subckt boost a g clkn vsw
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcharge top g vsw top sky130_fd_pr__pfet_01v8 w=4 l=0.15
xbottom bot clkn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xlevel bot g a 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xgate g clkn top top sky130_fd_pr__pfet_01v8 w=4 l=0.15
xoff g clkn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends

* phi1: input reset and sampling
xbrst icm grst phi1e_b vsw boost
xrstn xinn grst icm 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xrstp xinp grst icm 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xbina ainp gina phi1_b vsw boost
xsinsa bsa gina ainp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xsinfa bfa gina ainp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xbinb ainn ginb phi1_b vsw boost
xsinsb bsb ginb ainn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xsinfb bfb ginb ainn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2

* phi2: dac levels and cf flipped around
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

* previous residue held in every phi1 by a floating source. Its value stays fixed, because a step on a source
* that floats between open switches made the run about seventy times as long
vhold holdp holdn {vhold}
shp outp holdp phi1 0 hold
shn outn holdn phi1 0 hold
.model hold sw vt={vsw/2} vh=0.1 ron=100 roff=1e12

* cmfb servo of mdac.spice for the operating point, open from 10 ps on. vshift adds the offset that the probe
* run finds. It is a source in series, because a controlled source that read the node of its own source made
* the run about ninety times as long
ecmfb relation 0 value={v(xdut.cmref) + (v(outp) + v(outn))/2 - v(vcm)}
vshift servo relation 0
sservo servo cmfb release 0 servo
vrelease release 0 pwl(0 1 10p 0)
.model servo sw vt=0.5 vh=0 ron=1 roff=1e15

* starting points near tt 27 c for newton. Without any the operating point fell back to source stepping
* (8 s a run), and without the booster outputs to dynamic gmin stepping (2.4 s each time)
.nodeset v(outp)={vcm + vhold/2} v(outn)={vcm - vhold/2} v(cmfb)=0.645
.nodeset v(xdut.gn1)=1.24 v(xdut.gn2)=1.24 v(xdut.gp1)=0.39 v(xdut.gp2)=0.39
.option klu

.control
save v(outp) v(outn) v(cmfb) v(xdut.cmref)

* probe: two periods from the dc relation. s is the voltage on c2 against the one that relation gives, read at
* the end of each phi1. Each period keeps ratio of the distance to the steady state and adds a constant of its
* own (first: the period from the operating point, d = 0; second: d = -1), so the pair of periods settles at
* s = (second + ratio*first)/(1 - ratio^2) at the start of a pair
let tprobe = ttwo + 0.1n
tran 400p $&tprobe
let s = v(cmfb) - v(xdut.cmref) - (v(outp) + v(outn))/2 + vcm
let tstart = tfirst - 0.1n
meas tran s_start find s at=$&tstart
meas tran s_one find s at=$&tone
meas tran s_two find s at=$&ttwo
let first = s_one - ratio*s_start
let second = s_two - ratio*s_one
let settled = (second + ratio*first)/(1 - ratio*ratio)
let shift = settled - s_start
alter vshift dc = $&shift

* run read: the same start with the servo moved by shift. Both runs take longer steps than mdac.spice to keep
* within the budget. Against a probe at 100 ps and a run at 50 ps, sample 2 moved by 0.04 mV eight periods
* later (pre = 4) and the first reading by 0.38 mV
tran 200p $&tend
write mdac_mc.raw v(outp) v(outn) v(cmfb) v(xdut.cmref)
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
meas tran vd_zero find vd at=$&tzero
meas tran cm_zero find cm at=$&tzero
meas tran cm_read find cm at=$&tread
let offset_mv = vd_zero/2*1000
let cm_error_mv = abs(cm_read - vcm)*1000
let cm_drift_mv = (cm_read - cm_zero)*1000
let cmfb_shift_mv = tran1.shift*1000
print offset_mv cm_error_mv cm_drift_mv cmfb_shift_mv
.endc
.end
