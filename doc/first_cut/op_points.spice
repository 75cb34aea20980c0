telescopic_ota operating points of the first cut
.include ../../netlist/telescopic_ota.spice
.param vdd=1.8 vcm=1.0 ibias=30u

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
vref vcm 0 {vcm}
vphi1 phi1 0 {vdd}
vphi1b phi1_b 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 {vdd}
xdut vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb telescopic_ota
lfbp outp inn 1G
lfbn outn inp 1G
ecm cmdrive 0 value={0.7 + 100*((v(outp)+v(outn))/2 - v(vcm))}
lcm cmdrive cmfb 1G

.control
op
let mn_id = abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8[id])
let mn_gm = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[gm]
let mn_gds = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[gds]
let mn_vgs = abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8[vgs])
let mn_vds = abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8[vds])
let mn_vdsat = abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8[vdsat])
let mn_cgg = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[cgg]
print mn_id mn_gm mn_gds mn_vgs mn_vds mn_vdsat mn_cgg
let mni1_id = abs(@m.xdut.xmni1.msky130_fd_pr__nfet_01v8[id])
let mni1_gm = @m.xdut.xmni1.msky130_fd_pr__nfet_01v8[gm]
let mni1_gds = @m.xdut.xmni1.msky130_fd_pr__nfet_01v8[gds]
let mni1_vgs = abs(@m.xdut.xmni1.msky130_fd_pr__nfet_01v8[vgs])
let mni1_vds = abs(@m.xdut.xmni1.msky130_fd_pr__nfet_01v8[vds])
let mni1_vdsat = abs(@m.xdut.xmni1.msky130_fd_pr__nfet_01v8[vdsat])
let mni1_cgg = @m.xdut.xmni1.msky130_fd_pr__nfet_01v8[cgg]
print mni1_id mni1_gm mni1_gds mni1_vgs mni1_vds mni1_vdsat mni1_cgg
let mnc1_id = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[id])
let mnc1_gm = @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[gm]
let mnc1_gds = @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[gds]
let mnc1_vgs = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vgs])
let mnc1_vds = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vds])
let mnc1_vdsat = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vdsat])
let mnc1_cgg = @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[cgg]
let mnc1_cdd = @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[cdd]
print mnc1_id mnc1_gm mnc1_gds mnc1_vgs mnc1_vds mnc1_vdsat mnc1_cgg mnc1_cdd
let mbn1s_id = abs(@m.xdut.xmbn1s.msky130_fd_pr__nfet_01v8[id])
let mbn1s_gm = @m.xdut.xmbn1s.msky130_fd_pr__nfet_01v8[gm]
let mbn1s_gds = @m.xdut.xmbn1s.msky130_fd_pr__nfet_01v8[gds]
let mbn1s_vgs = abs(@m.xdut.xmbn1s.msky130_fd_pr__nfet_01v8[vgs])
let mbn1s_vds = abs(@m.xdut.xmbn1s.msky130_fd_pr__nfet_01v8[vds])
let mbn1s_vdsat = abs(@m.xdut.xmbn1s.msky130_fd_pr__nfet_01v8[vdsat])
let mbn1s_cgg = @m.xdut.xmbn1s.msky130_fd_pr__nfet_01v8[cgg]
print mbn1s_id mbn1s_gm mbn1s_gds mbn1s_vgs mbn1s_vds mbn1s_vdsat mbn1s_cgg
let mbn1a_id = abs(@m.xdut.xmbn1a.msky130_fd_pr__nfet_01v8[id])
let mbn1a_gm = @m.xdut.xmbn1a.msky130_fd_pr__nfet_01v8[gm]
let mbn1a_gds = @m.xdut.xmbn1a.msky130_fd_pr__nfet_01v8[gds]
let mbn1a_vgs = abs(@m.xdut.xmbn1a.msky130_fd_pr__nfet_01v8[vgs])
let mbn1a_vds = abs(@m.xdut.xmbn1a.msky130_fd_pr__nfet_01v8[vds])
let mbn1a_vdsat = abs(@m.xdut.xmbn1a.msky130_fd_pr__nfet_01v8[vdsat])
let mbn1a_cgg = @m.xdut.xmbn1a.msky130_fd_pr__nfet_01v8[cgg]
print mbn1a_id mbn1a_gm mbn1a_gds mbn1a_vgs mbn1a_vds mbn1a_vdsat mbn1a_cgg
let mbn1la_id = abs(@m.xdut.xmbn1la.msky130_fd_pr__pfet_01v8[id])
let mbn1la_gm = @m.xdut.xmbn1la.msky130_fd_pr__pfet_01v8[gm]
let mbn1la_gds = @m.xdut.xmbn1la.msky130_fd_pr__pfet_01v8[gds]
let mbn1la_vgs = abs(@m.xdut.xmbn1la.msky130_fd_pr__pfet_01v8[vgs])
let mbn1la_vds = abs(@m.xdut.xmbn1la.msky130_fd_pr__pfet_01v8[vds])
let mbn1la_vdsat = abs(@m.xdut.xmbn1la.msky130_fd_pr__pfet_01v8[vdsat])
let mbn1la_cgg = @m.xdut.xmbn1la.msky130_fd_pr__pfet_01v8[cgg]
print mbn1la_id mbn1la_gm mbn1la_gds mbn1la_vgs mbn1la_vds mbn1la_vdsat mbn1la_cgg
let mbn1t_id = abs(@m.xdut.xmbn1t.msky130_fd_pr__nfet_01v8[id])
let mbn1t_gm = @m.xdut.xmbn1t.msky130_fd_pr__nfet_01v8[gm]
let mbn1t_gds = @m.xdut.xmbn1t.msky130_fd_pr__nfet_01v8[gds]
let mbn1t_vgs = abs(@m.xdut.xmbn1t.msky130_fd_pr__nfet_01v8[vgs])
let mbn1t_vds = abs(@m.xdut.xmbn1t.msky130_fd_pr__nfet_01v8[vds])
let mbn1t_vdsat = abs(@m.xdut.xmbn1t.msky130_fd_pr__nfet_01v8[vdsat])
let mbn1t_cgg = @m.xdut.xmbn1t.msky130_fd_pr__nfet_01v8[cgg]
print mbn1t_id mbn1t_gm mbn1t_gds mbn1t_vgs mbn1t_vds mbn1t_vdsat mbn1t_cgg
let mp1_id = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id])
let mp1_gm = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gm]
let mp1_gds = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gds]
let mp1_vgs = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vgs])
let mp1_vds = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds])
let mp1_vdsat = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let mp1_cgg = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[cgg]
print mp1_id mp1_gm mp1_gds mp1_vgs mp1_vds mp1_vdsat mp1_cgg
let mpc1_id = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[id])
let mpc1_gm = @m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[gm]
let mpc1_gds = @m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[gds]
let mpc1_vgs = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vgs])
let mpc1_vds = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vds])
let mpc1_vdsat = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vdsat])
let mpc1_cgg = @m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[cgg]
let mpc1_cdd = @m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[cdd]
print mpc1_id mpc1_gm mpc1_gds mpc1_vgs mpc1_vds mpc1_vdsat mpc1_cgg mpc1_cdd
let mbp1s_id = abs(@m.xdut.xmbp1s.msky130_fd_pr__pfet_01v8[id])
let mbp1s_gm = @m.xdut.xmbp1s.msky130_fd_pr__pfet_01v8[gm]
let mbp1s_gds = @m.xdut.xmbp1s.msky130_fd_pr__pfet_01v8[gds]
let mbp1s_vgs = abs(@m.xdut.xmbp1s.msky130_fd_pr__pfet_01v8[vgs])
let mbp1s_vds = abs(@m.xdut.xmbp1s.msky130_fd_pr__pfet_01v8[vds])
let mbp1s_vdsat = abs(@m.xdut.xmbp1s.msky130_fd_pr__pfet_01v8[vdsat])
let mbp1s_cgg = @m.xdut.xmbp1s.msky130_fd_pr__pfet_01v8[cgg]
print mbp1s_id mbp1s_gm mbp1s_gds mbp1s_vgs mbp1s_vds mbp1s_vdsat mbp1s_cgg
let mbp1a_id = abs(@m.xdut.xmbp1a.msky130_fd_pr__pfet_01v8[id])
let mbp1a_gm = @m.xdut.xmbp1a.msky130_fd_pr__pfet_01v8[gm]
let mbp1a_gds = @m.xdut.xmbp1a.msky130_fd_pr__pfet_01v8[gds]
let mbp1a_vgs = abs(@m.xdut.xmbp1a.msky130_fd_pr__pfet_01v8[vgs])
let mbp1a_vds = abs(@m.xdut.xmbp1a.msky130_fd_pr__pfet_01v8[vds])
let mbp1a_vdsat = abs(@m.xdut.xmbp1a.msky130_fd_pr__pfet_01v8[vdsat])
let mbp1a_cgg = @m.xdut.xmbp1a.msky130_fd_pr__pfet_01v8[cgg]
print mbp1a_id mbp1a_gm mbp1a_gds mbp1a_vgs mbp1a_vds mbp1a_vdsat mbp1a_cgg
let mbp1la_id = abs(@m.xdut.xmbp1la.msky130_fd_pr__nfet_01v8[id])
let mbp1la_gm = @m.xdut.xmbp1la.msky130_fd_pr__nfet_01v8[gm]
let mbp1la_gds = @m.xdut.xmbp1la.msky130_fd_pr__nfet_01v8[gds]
let mbp1la_vgs = abs(@m.xdut.xmbp1la.msky130_fd_pr__nfet_01v8[vgs])
let mbp1la_vds = abs(@m.xdut.xmbp1la.msky130_fd_pr__nfet_01v8[vds])
let mbp1la_vdsat = abs(@m.xdut.xmbp1la.msky130_fd_pr__nfet_01v8[vdsat])
let mbp1la_cgg = @m.xdut.xmbp1la.msky130_fd_pr__nfet_01v8[cgg]
print mbp1la_id mbp1la_gm mbp1la_gds mbp1la_vgs mbp1la_vds mbp1la_vdsat mbp1la_cgg
let mbp1t_id = abs(@m.xdut.xmbp1t.msky130_fd_pr__pfet_01v8[id])
let mbp1t_gm = @m.xdut.xmbp1t.msky130_fd_pr__pfet_01v8[gm]
let mbp1t_gds = @m.xdut.xmbp1t.msky130_fd_pr__pfet_01v8[gds]
let mbp1t_vgs = abs(@m.xdut.xmbp1t.msky130_fd_pr__pfet_01v8[vgs])
let mbp1t_vds = abs(@m.xdut.xmbp1t.msky130_fd_pr__pfet_01v8[vds])
let mbp1t_vdsat = abs(@m.xdut.xmbp1t.msky130_fd_pr__pfet_01v8[vdsat])
let mbp1t_cgg = @m.xdut.xmbp1t.msky130_fd_pr__pfet_01v8[cgg]
print mbp1t_id mbp1t_gm mbp1t_gds mbp1t_vgs mbp1t_vds mbp1t_vdsat mbp1t_cgg
let mpr_id = abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8[id])
let mpr_gm = @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[gm]
let mpr_gds = @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[gds]
let mpr_vgs = abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8[vgs])
let mpr_vds = abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8[vds])
let mpr_vdsat = abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8[vdsat])
let mpr_cgg = @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[cgg]
print mpr_id mpr_gm mpr_gds mpr_vgs mpr_vds mpr_vdsat mpr_cgg
let mb0_id = abs(@m.xdut.xmb0.msky130_fd_pr__nfet_01v8[id])
let mb0_gm = @m.xdut.xmb0.msky130_fd_pr__nfet_01v8[gm]
let mb0_gds = @m.xdut.xmb0.msky130_fd_pr__nfet_01v8[gds]
let mb0_vgs = abs(@m.xdut.xmb0.msky130_fd_pr__nfet_01v8[vgs])
let mb0_vds = abs(@m.xdut.xmb0.msky130_fd_pr__nfet_01v8[vds])
let mb0_vdsat = abs(@m.xdut.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
let mb0_cgg = @m.xdut.xmb0.msky130_fd_pr__nfet_01v8[cgg]
print mb0_id mb0_gm mb0_gds mb0_vgs mb0_vds mb0_vdsat mb0_cgg
* least V_DS - V_DSAT over every device but the switches and MRPT, which works in triode by design
let least_margin_mv = 1000
foreach dev xmn xmni1 xmni2 xmnc1 xmnc2 xmbn1s xmbn1a xmbn1b xmbn1t xmbn2s xmbn2a xmbn2b xmbn2t xmbp1la xmbp1lb xmbp1f xmbp2la xmbp2lb xmbp2f xmb0 xmb1 xmrns xmrp xmrr
let margin_mv = 1000*(abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
if margin_mv < least_margin_mv
let least_margin_mv = margin_mv
end
end
foreach dev xmpc1 xmpc2 xmp1 xmp2 xmbn1la xmbn1lb xmbn1f xmbn2la xmbn2lb xmbn2f xmbp1s xmbp1a xmbp1b xmbp1t xmbp2s xmbp2a xmbp2b xmbp2t xmb2 xmrn xmrps xmpr xmpcr
let margin_mv = 1000*(abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
if margin_mv < least_margin_mv
let least_margin_mv = margin_mv
end
end
print least_margin_mv
let tail = v(xdut.tail)
let xn = v(xdut.xn1)
let xp = v(xdut.xp1)
let gn = v(xdut.gn1)
let gp = v(xdut.gp1)
let cmfb_v = v(cmfb)
let cmref = v(xdut.cmref)
let replica_error_mv = 1000*(v(cmfb) - v(xdut.cmref))
let idd_ua = -1e6*i(vdd)
print tail xn xp gn gp cmfb_v cmref replica_error_mv idd_ua
.endc
.end
