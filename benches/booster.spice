telescopic_ota booster loops and main loop in the amplify phase of the mdac, run by benches/booster.py
.param vdd=1.8 vcm=1.0 ibias=30u vref=0.5 d=-1 vres=0.5
.param vboost=1.67 vboostdac=1.68

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
vref vcm 0 {vcm}

* cmfb clocks held with set a on the outputs and set b charging
vphi1 phi1 0 {vdd}
vphi1b phi1_b 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 {vdd}

xdut vdd vss xinp xinn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb telescopic_ota

* the script adds the main loop's probe between outp, outn and the loads, and the booster probes on the new pins
* probes

* dac levels for d = -1
vdaca daca 0 {vcm + d*vref/2}
vdacb dacb 0 {vcm - d*vref/2}

* phi2 switches held on
vgdaca gdaca 0 {vcm + d*vref/2 + vboostdac}
vgdacb gdacb 0 {vcm - d*vref/2 + vboostdac}
xsdaca bsa gdaca daca 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xsdacb bsb gdacb dacb 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xsfa bfa gfa loadp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xsfb bfb gfb loadn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4

* cf switch gates as in loop.spice
vliftp liftp 0 {vcm + vres/2 + vboost}
vliftn liftn 0 {vcm - vres/2 + vboost}
rliftp liftp gfa 1G
rliftn liftn gfb 1G
cboostp gfa loadp 1
cboostn gfb loadn 1

* cs = cf = 1 pF and cl = 0.5 pF per side
xcsa xinn bsa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfa xinn bfa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsb xinp bsb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfb xinp bfb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xclp loadp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcln loadn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* residue hold
vofp ofp loadp {-vres/2}
vofn ofn loadn {vres/2}
rfbp ofp xinn 1G
rfbn ofn xinp 1G

* cmfb servo
ecm cmdrive 0 value={0.7 + 100*((v(loadp)+v(loadn))/2 - v(vcm))}
rcm cmdrive cmfb 1G

* the script sets every node to the schematic's operating point, so newton starts there
.option klu

* port admittances for the script
.control
* a start that every stepping method misses ends in two 1 ns steps of transient and the script's error, not in
* the default 10 us transient, which ran for more than 15 minutes on the rc netlist
optran 1 1 1 1n 2n 0
sp dec 10 1k 10G
write booster.raw
rusage totiter
.endc
.end
