* written by polesize netlist from design/telescopic_ota/sizes.toml; edit the sizes file, not this one
.subckt telescopic_ota vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb
XMN tail ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=18
XMNI1 xn1 inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
XMNI2 xn2 inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
XMNC1 outn gn1 xn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=1 m=4
XMNC2 outp gn2 xn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=1 m=4
XMPC1 outn gp1 xp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=8
XMPC2 outp gp2 xp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=8
XMP1 xp1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=8
XMP2 xp2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=8
XMBN1S dn1 dn1 xn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBN1A gn1 dn1 tn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBN1B mn1 vrefn tn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBN1LA gn1 mn1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=2
XMBN1LB mn1 mn1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=2
XMBN1T tn1 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=2
XMBN1F dn1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBN2S dn2 dn2 xn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBN2A gn2 dn2 tn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBN2B mn2 vrefn tn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBN2LA gn2 mn2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=2
XMBN2LB mn2 mn2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=2
XMBN2T tn2 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=2
XMBN2F dn2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP1S dp1 dp1 xp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP1A gp1 dp1 tp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP1B mp1 vrefp tp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP1LA gp1 mp1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBP1LB mp1 mp1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBP1T tp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=4
XMBP1F dp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBP2S dp2 dp2 xp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP2A gp2 dp2 tp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP2B mp2 vrefp tp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMBP2LA gp2 mp2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBP2LB mp2 mp2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMBP2T tp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=4
XMBP2F dp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMB1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMRN vrefn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMRNS vrefn vrefn tail vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 m=1
XMRPT xpref vss vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=5.5 nf=1 m=1
XMRPS vrefp vrefp xpref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
XMRP vrefp ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XMPR xr cmref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=1
XMPCR cmref vrefp xr vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 m=1
XMRR cmref ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 m=1
XC2P cmfb outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XC2N cmfb outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XC1AP c1t_ap c1b_ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
XSAPVN c1b_ap phi1 vcm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSAPVP c1b_ap phi1_b vcm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSAPON c1b_ap phi2 outp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSAPOP c1b_ap phi2_b outp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSAPRN c1t_ap phi1 cmref vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSAPRP c1t_ap phi1_b cmref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSAPFN c1t_ap phi2 cmfb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSAPFP c1t_ap phi2_b cmfb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XC1AN c1t_an c1b_an sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
XSANVN c1b_an phi1 vcm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSANVP c1b_an phi1_b vcm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSANON c1b_an phi2 outn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSANOP c1b_an phi2_b outn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSANRN c1t_an phi1 cmref vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSANRP c1t_an phi1_b cmref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSANFN c1t_an phi2 cmfb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSANFP c1t_an phi2_b cmfb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XC1BP c1t_bp c1b_bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
XSBPVN c1b_bp phi2 vcm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSBPVP c1b_bp phi2_b vcm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSBPON c1b_bp phi1 outp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSBPOP c1b_bp phi1_b outp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSBPRN c1t_bp phi2 cmref vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSBPRP c1t_bp phi2_b cmref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSBPFN c1t_bp phi1 cmfb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSBPFP c1t_bp phi1_b cmfb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XC1BN c1t_bn c1b_bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
XSBNVN c1b_bn phi2 vcm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSBNVP c1b_bn phi2_b vcm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSBNON c1b_bn phi1 outn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSBNOP c1b_bn phi1_b outn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSBNRN c1t_bn phi2 cmref vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSBNRP c1t_bn phi2_b cmref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
XSBNFN c1t_bn phi1 cmfb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=1
XSBNFP c1t_bn phi1_b cmfb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 m=1
.ends
