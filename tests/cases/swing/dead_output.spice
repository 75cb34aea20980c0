* amplifier for benches/swing.spice whose outputs carry a fixed current whatever its pins do, so no level can
* be held at rest and the bench must fail
.subckt telescopic_ota vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb
vcmref cmref 0 0.6
rbias ibias vss 20k
ip vcm outp 10u
in vcm outn 5u
ccmfb cmfb 0 1p
cinp inp 0 10f
cinn inn 0 10f
.ends
