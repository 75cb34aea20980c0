ideal differential transconductor with two output fingers per side, for the probe of benches/booster.py
.param vcm=1.0 vref=0.5 d=-1 vres=0.5 gm=1.777153m ro=1e12 fpole=100Meg rpiece=30

* gm/4 per finger from the input difference through one pole at fpole
.subckt ideal inp inn a1p a2p a1n a2n vcm
edrive drive 0 inp inn 1
rpole drive slow 1k
cpole slow 0 {1/(6.283185307*1k*fpole)}
g1p 0 a1p slow 0 {gm/4}
g2p 0 a2p slow 0 {gm/4}
g1n 0 a1n slow 0 {-gm/4}
g2n 0 a2n slow 0 {-gm/4}
ro1p a1p vcm {2*ro}
ro2p a2p vcm {2*ro}
ro1n a1n vcm {2*ro}
ro2n a2n vcm {2*ro}
.ends

vref vcm 0 {vcm}
vdaca daca 0 {vcm + d*vref/2}
vdacb dacb 0 {vcm - d*vref/2}

xdut xinp xinn a1p a2p a1n a2n vcm ideal

* each finger lands on its own piece of the output net
r1p b1p loadp {rpiece}
r2p b2p loadp {rpiece}
r1n b1n loadn {rpiece}
r2n b2n loadn {rpiece}

* two resistive loops stand in for the other probes
rd1 d1a 0 1k
rd2 d1b 0 2k
rd3 d2a 0 1k
rd4 d2b 0 2k
rd5 d3a 0 1k
rd6 d3b 0 2k
rd7 d4a 0 1k
rd8 d4b 0 2k

* probes

* cs = cf = 1 pF and cl = 0.5 pF per side, so beta = 1/2 and each output sees 1 pF
csa xinn daca 1p
cfa xinn loadp 1p
csb xinp dacb 1p
cfb xinp loadn 1p
clp loadp 0 0.5p
cln loadn 0 0.5p

vofp ofp loadp {-vres/2}
vofn ofn loadn {vres/2}
rfbp ofp xinn 1G
rfbn ofn xinp 1G

.control
sp dec 10 1k 10G
write booster.raw
.endc
.end
