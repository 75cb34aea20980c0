telescopic_ota open-loop gain and feedback factor of the mdac amplify phase, for the loop bench
.include ../../netlist/telescopic_ota.spice
.param vdd=1.8 vcm=1.0 ibias=30u vref=0.5 d=-1 vres=0.5
.param vboost=1.67 vboostdac=1.68

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
irefload vdd ibiasload {ibias}
vref vcm 0 {vcm}

* cmfb clocks held with set a on the outputs and set b charging
vphi1 phi1 0 {vdd}
vphi1b phi1_b 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 {vdd}

* xdut drives the network of benches/loop.spice open loop. The top plates of the network end on the inputs of
* xload, a second cell at the same operating point with its own reference current, so xdut sees the load it
* sees in the loop
xdut vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb telescopic_ota
xload vdd vss xinp xinn loadp loadn vcm ibiasload phi1 phi1_b phi2 phi2_b cmfbload telescopic_ota

* differential drive of xdut through 1 F, with its dc levels at the residue through 1 Gohm
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
cinp sigp inp 1
cinn sign inn 1
vofp ofp outp {-vres/2}
vofn ofn outn {vres/2}
rfbp ofp inn 1G
rfbn ofn inp 1G
ecm cmdrive 0 value={0.7 + 100*((v(outp)+v(outn))/2 - v(vcm))}
rcm cmdrive cmfb 1G

* dac levels for d = -1
vdaca daca 0 {vcm + d*vref/2}
vdacb dacb 0 {vcm - d*vref/2}

* phi2 switches held on, gates as in benches/loop.spice
vgdaca gdaca 0 {vcm + d*vref/2 + vboostdac}
vgdacb gdacb 0 {vcm - d*vref/2 + vboostdac}
xsdaca bsa gdaca daca 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xsdacb bsb gdacb dacb 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xsfa bfa gfa outp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xsfb bfb gfb outn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
vliftp liftp 0 {vcm + vres/2 + vboost}
vliftn liftn 0 {vcm - vres/2 + vboost}
rliftp liftp gfa 1G
rliftn liftn gfb 1G
cboostp gfa outp 1
cboostn gfb outn 1

* cs = cf = 1 pF and cl = 0.5 pF per side
xcsa xinn bsa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfa xinn bfa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsb xinp bsb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfb xinp bfb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* xload at the residue too, with its outputs on cl and its own dc loop and servo. Its dc loop passes 1 F to
* ground, because through 1 Gohm alone it held the top plates near ground below a megahertz
xcllp loadp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xclln loadn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
voflp oflp loadp {-vres/2}
vofln ofln loadn {vres/2}
rfblp oflp holdn 1G
rfbln ofln holdp 1G
choldn holdn 0 1
choldp holdp 0 1
rholdn holdn xinn 1G
rholdp holdp xinp 1G
ecml cmdrivel 0 value={0.7 + 100*((v(loadp)+v(loadn))/2 - v(vcm))}
rcml cmdrivel cmfbload 1G

.option klu noopiter

.control
save v(outp) v(outn) v(inp) v(inn) v(xinp) v(xinn)
ac dec 20 1k 10G
write loop_check.raw v(outp) v(outn) v(inp) v(inn) v(xinp) v(xinn)

* a = vout/vin of xdut, beta = -(xinp - xinn)/vout, since cf of the inp side returns outn
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let beta = -(v(xinp) - v(xinn))/(v(outp) - v(outn))
let gain_db = db(gain[0])
let beta_low = real(beta[0])
print gain_db beta_low
.endc
.end
