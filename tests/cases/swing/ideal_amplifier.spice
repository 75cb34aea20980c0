* ideal differential amplifier for benches/swing.spice. Each output takes gm*vid/2 less h(vod), so the open-loop
* gain is gm/(2*h'(vod)): a0 up to vod = knee, a0*ratio up to clip and a0*tail beyond, with separate knee and
* clip on each side. At vid = +/-vover, gm*vover/2 = h(vod) sets the ends. In the bench's mdac probe the output
* common mode settles at vcm + cmoff through gcmo, which the sp ports at that level do not see
.param gm=1m a0=1000 ratio=0.7 tail=1e-3 gcm=1m gcmo=5m cmoff=0
.param kneehigh=0.5 cliphigh=0.62 kneelow=0.5 cliplow=0.62
.param s0={gm/(2*a0)} s1={s0/ratio} s2={s0/tail}
.param hkneehigh={s0*kneehigh} hcliphigh={hkneehigh + s1*(cliphigh - kneehigh)}
.param hkneelow={s0*kneelow} hcliplow={hkneelow + s1*(cliplow - kneelow)}

.subckt telescopic_ota vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb
vcmref cmref 0 0.6
rbias ibias vss 20k
bh h 0 v=pwl(v(outp) - v(outn), -10, {-hcliplow - s2*(10 - cliplow)}, {-cliplow}, {-hcliplow}, {-kneelow},
+ {-hkneelow}, 0, 0, {kneehigh}, {hkneehigh}, {cliphigh}, {hcliphigh}, 10, {hcliphigh + s2*(10 - cliphigh)})
bp vcm outp i={gm/2}*(v(inp) - v(inn)) - v(h) + {gcm}*(v(cmref) - v(cmfb)) + {gcmo}*(v(vcm) + {cmoff} - v(ocm))
bn vcm outn i={-gm/2}*(v(inp) - v(inn)) + v(h) + {gcm}*(v(cmref) - v(cmfb)) + {gcmo}*(v(vcm) + {cmoff} - v(ocm))
bocm ocm 0 v=(v(outp) + v(outn))/2
coutp outp 0 50f
coutn outn 0 50f
ccmfb cmfb 0 1p
cinp inp 0 10f
cinn inn 0 10f
.ends
