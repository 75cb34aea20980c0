* small extraction with the wiring worked by hand in tests/test_parasitics.py
.subckt amp vdd vss inp outp outn
X0 outp__a_1t0 inp outn__b_2t0 vss__l1xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.15
X1 outn__b_2t1 inp vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=9
+ as=1 ps=5 w=4 l=0.5
X2 outp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 outp outp__a_1t0 12.5
Rw1 outn outn__b_2t0 3
Rw2 outn__b_2t0 outn__b_2t1 4
Rw3 vss vss__l1xt0 1
Cw0 outp__a_1t0 vss 2f
Cw1 outp outn__b_2t1 3e-15
Cw2 outn__b_2t0 outp 1.5e-15
Cw3 outn vss__l1xt0 4e-15
Cw4 inp outp__a_1t0 0.5f
Cw5 inp outn 1e-15
.ends amp
