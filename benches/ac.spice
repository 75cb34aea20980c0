telescopic_ota open-loop gain, ac bench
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

* dc unity feedback through 1 Gohm sets the input level to the output level; with 1 GH inductors here ngspice's
* operating point failed on the extracted netlist at seven of nine points. The resistors load each output by
* about 0.4 % of its own conductance, 0.04 dB of gain on the schematic at tt 27 C
rfbp outp inn 1G
rfbn outn inp 1G
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
cinp sigp inp 1
cinn sign inn 1
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* slow servo on cmfb: holds the output level at vcm, and moves the common mode only
ecm cmdrive 0 value={0.7 + 100*((v(outp)+v(outn))/2 - v(vcm))}
rcm cmdrive cmfb 1G

* klu factors the extracted network about eight times faster than sparse, and keepopinfo
* keeps the operating point of the ac analysis, so it is solved once
.option klu keepopinfo

.control
ac dec 10 1k 10G
setplot op1
* replica bias against the gate level that mp needs, with the servo holding the output level at vcm
let replica_error_mv = 1000*(v(cmfb) - v(xdut.cmref))
print replica_error_mv
setplot ac1
let gain = db(v(outp)-v(outn))
meas ac gain_db find gain at=1e3
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
