telescopic_ota saturation margins at rest, output common mode at vcm + cmoff, for the swing headroom study
.include ../../netlist/telescopic_ota.spice
.param vdd=1.8 vcm=1.0 ibias=30u cmoff=0.024

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
vref vcm 0 {vcm}
vphi1 phi1 0 {vdd}
vphi1b phi1_b 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 {vdd}

xdut vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb telescopic_ota

* outputs held at rest, inputs at vcm; cmfb is servoed until the outputs carry no common-mode current, and the
* small differential current that the offset leaves goes into the sources
vop outp 0 {vcm + cmoff}
von outn 0 {vcm + cmoff}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
bcm servo 0 v={0.7 + 1e3*(i(vop) + i(von))}
rservo servo cmfb 1

.option klu

.control
op
let mp_spare = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let mpc_spare = @m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]
let mnc_spare = @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]
let mni_spare = @m.xdut.xmni1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmni1.msky130_fd_pr__nfet_01v8[vdsat]
let mn_spare = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn.msky130_fd_pr__nfet_01v8[vdsat]
let xp = v(xdut.xp1)
let xn = v(xdut.xn1)
print mp_spare mpc_spare mnc_spare mni_spare mn_spare xp xn
.endc
.end
