ideal differential transconductor in the amplify-phase network, for the probe of benches/loop.spice
.param vcm=1.0 vref=0.5 d=-1 vres=0.5 gm=1.777153m ro=1e12 fpole=100Meg

* gm/2 per side from the input difference through one pole at fpole; no common-mode output
.subckt ideal inp inn outp outn vcm
edrive drive 0 inp inn 1
rpole drive slow 1k
cpole slow 0 {1/(6.283185307*1k*fpole)}
gp 0 outp slow 0 {gm/2}
gn 0 outn slow 0 {-gm/2}
rop outp vcm {ro}
ron outn vcm {ro}
.ends

vref vcm 0 {vcm}
vdaca daca 0 {vcm + d*vref/2}
vdacb dacb 0 {vcm - d*vref/2}

xdut xinp xinn outp outn vcm ideal

* probe of benches/loop.spice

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

* control section of benches/loop.spice
.end
