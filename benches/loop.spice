telescopic_ota loop gain in the amplify phase of the mdac, differential tian probe at the outputs
.include ../netlist/telescopic_ota.spice
.param vdd=1.8 vcm=1.0 ibias=30u vref=0.5 d=-1 vres=0.5
* gate drive of the boosted switches of mdac.spice above the level they pass, in the on state: 1.658 to
* 1.672 V over the corners for the cf switch, 1.68 V for the dac switch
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

* probe: a series port between each cell output and its load, and a shunt port on the load. The shunt ports
* sit at the residue through 1 Meg, so the dc levels hardly move
vgapp loadp outp dc 0 portnum 1 z0=50
vgapn loadn outn dc 0 portnum 2 z0=50
vshuntp loadp 0 dc {vcm + vres/2} portnum 3 z0=1Meg
vshuntn loadn 0 dc {vcm - vres/2} portnum 4 z0=1Meg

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

* the cf switch gates take their dc level through 1 Gohm and follow the output through 1 F, as on the boost
* capacitor. With a source from the output to the gate, gmin stepping failed on the rc netlist at tt 125 C.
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

* the top plates float in this phase, so 1 Gohm paths set the dc levels at the settled residue
vofp ofp loadp {-vres/2}
vofn ofn loadn {vres/2}
rfbp ofp xinn 1G
rfbn ofn xinp 1G

* slow servo on cmfb that holds the output level at vcm
ecm cmdrive 0 value={0.7 + 100*((v(loadp)+v(loadn))/2 - v(vcm))}
rcm cmdrive cmfb 1G

* one sp analysis solves both probe runs on one operating point. Two ac runs solve it twice, about 20 s on the
* rc netlist
* noopiter skips the direct newton start, which never converged here
.option klu noopiter

.control
sp dec 10 1k 10G

* tian probe driven in antiphase, solved from the port admittances y_i_j (current into port i for a volt on
* port j) of the network without the probe. Voltage run: series ports at +1/2 and -1/2, shunt ports open.
* Current run: series ports shorted, +1/2 and -1/2 into the loads. With a the cell side and b the load side,
* tv = -(va_p - va_n)/(vb_p - vb_n) and ti = (current into the cells)/(current into the loads), and
* t = (tv*ti - 1)/(tv + ti + 2) (Tian, Wang and Middlebrook, 2001), positive for negative feedback
let det = y_3_3*y_4_4 - y_3_4*y_4_3
let r3 = (y_3_2 - y_3_1)/2
let r4 = (y_4_2 - y_4_1)/2
let vb = (y_4_4*r3 - y_3_4*r4 - y_3_3*r4 + y_4_3*r3)/det
let tv = (1 - vb)/vb
let v3 = (y_4_4 + y_3_4)/(2*det)
let v4 = -(y_3_3 + y_4_3)/(2*det)
let gap = (y_1_3 - y_2_3)*v3 + (y_1_4 - y_2_4)*v4
let ti = -gap/(gap + 1)
let t = (tv*ti - 1)/(tv + ti + 2)

* meas sp crashes ngspice 45, and meas ac reads the sp plot
let tdb = db(t)
let phase = 180/pi*cph(t)
meas ac crossover_hz when tdb=0 fall=1
meas ac phase_deg find phase at=crossover_hz
let crossover_mhz = crossover_hz/1e6
let pm_deg = 180 + phase_deg
print pm_deg crossover_mhz
.endc
.end
