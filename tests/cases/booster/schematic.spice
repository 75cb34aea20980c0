* booster outputs of telescopic_ota as drawn, and the cascode gates on them
.subckt telescopic_ota vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb
XMNC1 outn gn1 xn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=1 m=4
XMNC2 outp gn2 xn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=1 m=4
XMPC1 outn gp1 xp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=8
XMPC2 outp gp2 xp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=8
XMBN1A gn1 dn1 tn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBN1LA gn1 mn1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=2
XMBN2A gn2 dn2 tn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBN2LA gn2 mn2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=2
XMBP1A gp1 dp1 tp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP1LA gp1 mp1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBP2A gp2 dp2 tp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP2LA gp2 mp2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
.ends
