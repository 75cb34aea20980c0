cmfb transmission gate passing a 10 mV step to a capacitor at the level where its resistance is highest
.param vdd=1.8 level=1.0

vdd vdd 0 {vdd}
vgn gn 0 {vdd}
vgp gp 0 0
vlevel a 0 pwl(0 {level - 0.01} 1n {level - 0.01} 1.1n {level})
xn b gn a 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
xp b gp a vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
* a hundred times c1 of 54 ff, so that the switch's own junctions add well under 1 %
cload b 0 5.4p

.tran 0.1n 102n
.meas tran early_v find v(b) at=51n
.meas tran late_v find v(b) at=101n
.end
