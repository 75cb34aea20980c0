* telescopic_ota, extracted by hand: the booster outputs and one cascode finger on each
.subckt telescopic_ota vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb
X0 gn1__a_1t0 dn1 tn1 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X1 vdd mn1 gn1__a_1t1 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.25
X2 gn1__a_1t2 mn1 vdd vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.25
X3 outn gn1 xn1 vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.25
X4 gn2__a_2t0 dn2 tn2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X5 gn2__a_2t0 mn2 vdd vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.25
X6 vdd mn2 gn2__a_2t0 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.25
X7 xn2 gn2__a_2t1 outp vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.25
X8 gp1 dp1 tp1 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X9 tp1 dp1 gp1 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X10 gp1 mp1 vss vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X11 outn gp1 xp1 vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.25
X12 gp2__a_4t0 dp2 tp2 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X13 gp2__a_4t1 dp2 tp2 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X14 gp2__a_4t1 mp2 vss vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X15 outp gp2 xp2 vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.25
Rw0 gn1__a_1t0 gn1__a_1n0 31.4
Rw1 gn1__a_1t1 gn1__a_1n0 32.5
Rw2 gn1__a_1t2 gn1__a_1n0 38.8
Rw3 gn1__a_1n0 gn1 1507.3
Rw4 gn2__a_2t0 gn2__a_2t1 54.5
Rw5 gp2__a_4t0 gp2__a_4t1 4.9
Rw6 gp2__a_4t1 gp2 1530.1
C0 gn1__a_1n0 vss 0.21f
C1 gn2__a_2t1 vss 0.17f
.ends
