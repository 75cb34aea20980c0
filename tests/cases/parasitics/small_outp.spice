* outp only
.subckt amp vdd vss inp outp outn
X0 outp inp outn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.15
X1 outn inp vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=4 l=0.5
X2 outp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 outp vss 2f
Cw1 outp outn 3e-15
Cw2 outn outp 1.5e-15
Cw4 inp outp 0.5f
.ends amp
