telescopic_ota cascode margins at rest and the gain at one level by ac, for the swing hand check
.include ../../netlist/telescopic_ota.spice
.param vdd=1.8 vcm=1.0 ibias=30u cload=1p level=0.5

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

* the open-loop circuit of benches/ac.spice, with the dc feedback offset by the differential level vlevel
vlevel offset 0 0
eoffp fbp outp offset 0 -0.5
eoffn fbn outn offset 0 0.5
rfbp fbp inn 1G
rfbn fbn inp 1G
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
cinp sigp inp 1
cinn sign inn 1
cloadp outp 0 {cload}
cloadn outn 0 {cload}
ecm cmdrive 0 value={0.7 + 100*((v(outp)+v(outn))/2 - v(vcm))}
rcm cmdrive cmfb 1G

.option klu keepopinfo
.csparam level={level}

.control
* at rest: cascode sources, which the boosters hold, and the saturation voltages of the four cascodes
op
let xp1 = v(xdut.xp1)
let xp2 = v(xdut.xp2)
let xn1 = v(xdut.xn1)
let xn2 = v(xdut.xn2)
let vdsat_mpc1 = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mpc2 = abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mnc1 = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_mnc2 = abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_01v8[vdsat])
let rest_level = v(outp) - v(outn)
let rest_cm = (v(outp) + v(outn))/2
print xp1 xp2 xn1 xn2 vdsat_mpc1 vdsat_mpc2 vdsat_mnc1 vdsat_mnc2 rest_level rest_cm

* the gain at 1 kHz at one level, as benches/ac.spice reads it
alter vlevel dc = $&level
ac lin 1 1k 1k
let ac_gain_db = db(v(outp) - v(outn))
print ac_gain_db
setplot op2
let ac_level = v(outp) - v(outn)
print ac_level
.endc
.end
