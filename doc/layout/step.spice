telescopic_ota closed-loop step, Cs = Cf = 1 pF and CL = 0.5 pF per side, -0.5 V to +0.5 V differential
.include ../../netlist/telescopic_ota.spice
.param vdd=1.8 vcm=1.0 ibias=30u cs=1p cf=1p cl=0.5p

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

cfp outp inn {cf}
cfn outn inp {cf}
csp drvp inp {cs}
csn drvn inn {cs}
clp outp 0 {cl}
cln outn 0 {cl}

* the 1 Gohm paths set the dc levels only (time constant 2 ms), and their offsets start the outputs 0.5 V apart;
* klu stops at the first time step with 1 GH inductors here, so these are resistors
vofp ofp outp 0.25
vofn ofn outn -0.25
rfbp ofp inn 1G
rfbn ofn inp 1G

* the step moves each driven plate by 0.5 V, so the differential output moves by 1 V
vdrvp drvp 0 pwl(0 {vcm} 1n {vcm} 1.02n {vcm + 0.5})
vdrvn drvn 0 pwl(0 {vcm} 1n {vcm} 1.02n {vcm - 0.5})

* slow servo on cmfb that holds the output level at vcm before the step
ecm cmdrive 0 value={0.7 + 100*((v(outp)+v(outn))/2 - v(vcm))}
rcm cmdrive cmfb 1G

.option klu
.control
tran 50p 31n
write step.raw v(outp) v(outn)
let vdiff = v(outp) - v(outn)
meas tran start find vdiff at=0.99n
meas tran final find vdiff at=31n
let error = abs(vdiff - final)
meas tran last_out when error=1m cross=last
let settle_ns = (last_out - 1n)*1e9
meas tran peak max vdiff from=1n to=31n
let overshoot_mv = (peak - final)*1000
let start_v = start
let final_v = final
print settle_ns overshoot_mv start_v final_v
rusage all
.endc
.end
