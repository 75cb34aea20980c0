telescopic_ota input-referred noise, open loop, referred to the differential input
.include ../netlist/telescopic_ota.spice
.param vdd=1.8 vcm=1.0 ibias=30u cload=1p

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
vref vcm 0 {vcm}

* cmfb clocks held with set a on the outputs and set b charging
vphi1 phi1 0 {vdd}
vphi1b phi1_b 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 {vdd}

xdut vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb telescopic_ota

* one source drives both inputs at +1/2 and -1/2, so the input noise is per volt of differential input
vsig sig 0 dc 0 ac 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
cinp sigp inp 1
cinn sign inn 1

* dc paths of ac.spice. The testbench resistors are noiseless, so only the cell's own devices and wiring count
rfbp outp inn 1G noisy=0
rfbn outn inp 1G noisy=0
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* slow servo on cmfb: holds the output level at vcm, and moves the common mode only
ecm cmdrive 0 value={0.7 + 100*((v(outp)+v(outn))/2 - v(vcm))}
rcm cmdrive cmfb 1G noisy=0

* ngspice 45 runs no noise analysis with klu, and sparse factors the extracted network about nine times
* slower, so the operating point must converge without gmin stepping (1450 to 1800 iterations, over 30 s).
* The nodesets at the schematic's tt 27 C levels do that at all nine points. With fewer nodes set, newton
* failed at ss or ff -40 C on the extracted netlist
.nodeset v(inp)={vcm} v(inn)={vcm} v(outp)={vcm} v(outn)={vcm} v(cmfb)=0.64
.nodeset v(xdut.gn1)=1.24 v(xdut.gn2)=1.24 v(xdut.gp1)=0.39 v(xdut.gp2)=0.39
.option sparse

.control
noise v(outp,outn) vsig dec 10 1k 10Meg

* meas takes no noise plot, so each figure is read at its own grid point. A sweep without that point
* divides by zero and voids the run
setplot noise1
let density_nv = 1e9*inoise_spectrum
let at_10meg = abs(frequency/10e6 - 1) lt 1e-6
let at_1k = abs(frequency/1e3 - 1) lt 1e-6
let input_nv_rthz = mean(density_nv*at_10meg)/mean(at_10meg)
let input_1khz_nv_rthz = mean(density_nv*at_1k)/mean(at_1k)

* differential gain of the same operating point, to compare with gain_db of ac.spice
let gain_1khz_db = db(mean(onoise_spectrum*at_1k)/mean(inoise_spectrum*at_1k))
print input_nv_rthz input_1khz_nv_rthz gain_1khz_db
.endc
.end
