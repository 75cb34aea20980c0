# written by polesize netlist from design/telescopic_ota/sizes.toml; edit the sizes file, not this one
set block telescopic_ota
set ports {vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb}
set unit_w {nfet 12 pfet 12}
set devices {
    {name MN model nfet w 12 l 0.5 fingers 18 pins {d tail g ibias s vss b vss}}
    {name MNI1 model nfet w 12 l 0.15 fingers 4 pins {d xn1 g inp s tail b vss}}
    {name MNI2 model nfet w 12 l 0.15 fingers 4 pins {d xn2 g inn s tail b vss}}
    {name MNC1 model nfet w 12 l 0.25 fingers 4 pins {d outn g gn1 s xn1 b vss}}
    {name MNC2 model nfet w 12 l 0.25 fingers 4 pins {d outp g gn2 s xn2 b vss}}
    {name MPC1 model pfet w 12 l 0.25 fingers 8 pins {d outn g gp1 s xp1 b vdd}}
    {name MPC2 model pfet w 12 l 0.25 fingers 8 pins {d outp g gp2 s xp2 b vdd}}
    {name MP1 model pfet w 12 l 0.5 fingers 8 pins {d xp1 g cmfb s vdd b vdd}}
    {name MP2 model pfet w 12 l 0.5 fingers 8 pins {d xp2 g cmfb s vdd b vdd}}
    {name MBN1S model nfet w 12 l 0.5 fingers 1 pins {d dn1 g dn1 s xn1 b vss}}
    {name MBN1A model nfet w 12 l 0.5 fingers 1 pins {d gn1 g dn1 s tn1 b vss}}
    {name MBN1B model nfet w 12 l 0.5 fingers 1 pins {d mn1 g vrefn s tn1 b vss}}
    {name MBN1LA model pfet w 12 l 0.25 fingers 2 pins {d gn1 g mn1 s vdd b vdd}}
    {name MBN1LB model pfet w 12 l 0.25 fingers 2 pins {d mn1 g mn1 s vdd b vdd}}
    {name MBN1T model nfet w 12 l 0.5 fingers 2 pins {d tn1 g ibias s vss b vss}}
    {name MBN1F model pfet w 12 l 0.5 fingers 2 pins {d dn1 g pbias s vdd b vdd}}
    {name MBN2S model nfet w 12 l 0.5 fingers 1 pins {d dn2 g dn2 s xn2 b vss}}
    {name MBN2A model nfet w 12 l 0.5 fingers 1 pins {d gn2 g dn2 s tn2 b vss}}
    {name MBN2B model nfet w 12 l 0.5 fingers 1 pins {d mn2 g vrefn s tn2 b vss}}
    {name MBN2LA model pfet w 12 l 0.25 fingers 2 pins {d gn2 g mn2 s vdd b vdd}}
    {name MBN2LB model pfet w 12 l 0.25 fingers 2 pins {d mn2 g mn2 s vdd b vdd}}
    {name MBN2T model nfet w 12 l 0.5 fingers 2 pins {d tn2 g ibias s vss b vss}}
    {name MBN2F model pfet w 12 l 0.5 fingers 2 pins {d dn2 g pbias s vdd b vdd}}
    {name MBP1S model pfet w 12 l 0.5 fingers 2 pins {d dp1 g dp1 s xp1 b vdd}}
    {name MBP1A model pfet w 12 l 0.5 fingers 2 pins {d gp1 g dp1 s tp1 b vdd}}
    {name MBP1B model pfet w 12 l 0.5 fingers 2 pins {d mp1 g vrefp s tp1 b vdd}}
    {name MBP1LA model nfet w 12 l 0.5 fingers 1 pins {d gp1 g mp1 s vss b vss}}
    {name MBP1LB model nfet w 12 l 0.5 fingers 1 pins {d mp1 g mp1 s vss b vss}}
    {name MBP1T model pfet w 12 l 0.5 fingers 4 pins {d tp1 g pbias s vdd b vdd}}
    {name MBP1F model nfet w 12 l 0.5 fingers 1 pins {d dp1 g ibias s vss b vss}}
    {name MBP2S model pfet w 12 l 0.5 fingers 2 pins {d dp2 g dp2 s xp2 b vdd}}
    {name MBP2A model pfet w 12 l 0.5 fingers 2 pins {d gp2 g dp2 s tp2 b vdd}}
    {name MBP2B model pfet w 12 l 0.5 fingers 2 pins {d mp2 g vrefp s tp2 b vdd}}
    {name MBP2LA model nfet w 12 l 0.5 fingers 1 pins {d gp2 g mp2 s vss b vss}}
    {name MBP2LB model nfet w 12 l 0.5 fingers 1 pins {d mp2 g mp2 s vss b vss}}
    {name MBP2T model pfet w 12 l 0.5 fingers 4 pins {d tp2 g pbias s vdd b vdd}}
    {name MBP2F model nfet w 12 l 0.5 fingers 1 pins {d dp2 g ibias s vss b vss}}
    {name MB0 model nfet w 12 l 0.5 fingers 1 pins {d ibias g ibias s vss b vss}}
    {name MB1 model nfet w 12 l 0.5 fingers 1 pins {d pbias g ibias s vss b vss}}
    {name MB2 model pfet w 12 l 0.5 fingers 2 pins {d pbias g pbias s vdd b vdd}}
    {name MRN model pfet w 12 l 0.5 fingers 2 pins {d vrefn g pbias s vdd b vdd}}
    {name MRNS model nfet w 12 l 8 fingers 1 pins {d vrefn g vrefn s tail b vss}}
    {name MRPT model pfet w 12 l 5.5 fingers 1 pins {d xpref g vss s vdd b vdd}}
    {name MRPS model pfet w 12 l 0.5 fingers 2 pins {d vrefp g vrefp s xpref b vdd}}
    {name MRP model nfet w 12 l 0.5 fingers 1 pins {d vrefp g ibias s vss b vss}}
    {name MPR model pfet w 12 l 0.5 fingers 1 pins {d xr g cmref s vdd b vdd}}
    {name MPCR model pfet w 12 l 0.25 fingers 1 pins {d cmref g vrefp s xr b vdd}}
    {name MRR model nfet w 12 l 0.5 fingers 1 pins {d cmref g ibias s vss b vss}}
    {name C2P model mim w 10 l 10 fingers 1 pins {top cmfb bottom outp}}
    {name C2N model mim w 10 l 10 fingers 1 pins {top cmfb bottom outn}}
    {name C1AP model mim w 5 l 5 fingers 1 pins {top c1t_ap bottom c1b_ap}}
    {name SAPVN model nfet w 12 l 0.15 fingers 1 pins {d c1b_ap g phi1 s vcm b vss}}
    {name SAPVP model pfet w 12 l 0.15 fingers 1 pins {d c1b_ap g phi1_b s vcm b vdd}}
    {name SAPON model nfet w 12 l 0.15 fingers 1 pins {d c1b_ap g phi2 s outp b vss}}
    {name SAPOP model pfet w 12 l 0.15 fingers 1 pins {d c1b_ap g phi2_b s outp b vdd}}
    {name SAPRN model nfet w 12 l 0.15 fingers 1 pins {d c1t_ap g phi1 s cmref b vss}}
    {name SAPRP model pfet w 12 l 0.15 fingers 1 pins {d c1t_ap g phi1_b s cmref b vdd}}
    {name SAPFN model nfet w 12 l 0.15 fingers 1 pins {d c1t_ap g phi2 s cmfb b vss}}
    {name SAPFP model pfet w 12 l 0.15 fingers 1 pins {d c1t_ap g phi2_b s cmfb b vdd}}
    {name C1AN model mim w 5 l 5 fingers 1 pins {top c1t_an bottom c1b_an}}
    {name SANVN model nfet w 12 l 0.15 fingers 1 pins {d c1b_an g phi1 s vcm b vss}}
    {name SANVP model pfet w 12 l 0.15 fingers 1 pins {d c1b_an g phi1_b s vcm b vdd}}
    {name SANON model nfet w 12 l 0.15 fingers 1 pins {d c1b_an g phi2 s outn b vss}}
    {name SANOP model pfet w 12 l 0.15 fingers 1 pins {d c1b_an g phi2_b s outn b vdd}}
    {name SANRN model nfet w 12 l 0.15 fingers 1 pins {d c1t_an g phi1 s cmref b vss}}
    {name SANRP model pfet w 12 l 0.15 fingers 1 pins {d c1t_an g phi1_b s cmref b vdd}}
    {name SANFN model nfet w 12 l 0.15 fingers 1 pins {d c1t_an g phi2 s cmfb b vss}}
    {name SANFP model pfet w 12 l 0.15 fingers 1 pins {d c1t_an g phi2_b s cmfb b vdd}}
    {name C1BP model mim w 5 l 5 fingers 1 pins {top c1t_bp bottom c1b_bp}}
    {name SBPVN model nfet w 12 l 0.15 fingers 1 pins {d c1b_bp g phi2 s vcm b vss}}
    {name SBPVP model pfet w 12 l 0.15 fingers 1 pins {d c1b_bp g phi2_b s vcm b vdd}}
    {name SBPON model nfet w 12 l 0.15 fingers 1 pins {d c1b_bp g phi1 s outp b vss}}
    {name SBPOP model pfet w 12 l 0.15 fingers 1 pins {d c1b_bp g phi1_b s outp b vdd}}
    {name SBPRN model nfet w 12 l 0.15 fingers 1 pins {d c1t_bp g phi2 s cmref b vss}}
    {name SBPRP model pfet w 12 l 0.15 fingers 1 pins {d c1t_bp g phi2_b s cmref b vdd}}
    {name SBPFN model nfet w 12 l 0.15 fingers 1 pins {d c1t_bp g phi1 s cmfb b vss}}
    {name SBPFP model pfet w 12 l 0.15 fingers 1 pins {d c1t_bp g phi1_b s cmfb b vdd}}
    {name C1BN model mim w 5 l 5 fingers 1 pins {top c1t_bn bottom c1b_bn}}
    {name SBNVN model nfet w 12 l 0.15 fingers 1 pins {d c1b_bn g phi2 s vcm b vss}}
    {name SBNVP model pfet w 12 l 0.15 fingers 1 pins {d c1b_bn g phi2_b s vcm b vdd}}
    {name SBNON model nfet w 12 l 0.15 fingers 1 pins {d c1b_bn g phi1 s outn b vss}}
    {name SBNOP model pfet w 12 l 0.15 fingers 1 pins {d c1b_bn g phi1_b s outn b vdd}}
    {name SBNRN model nfet w 12 l 0.15 fingers 1 pins {d c1t_bn g phi2 s cmref b vss}}
    {name SBNRP model pfet w 12 l 0.15 fingers 1 pins {d c1t_bn g phi2_b s cmref b vdd}}
    {name SBNFN model nfet w 12 l 0.15 fingers 1 pins {d c1t_bn g phi1 s cmfb b vss}}
    {name SBNFP model pfet w 12 l 0.15 fingers 1 pins {d c1t_bn g phi1_b s cmfb b vdd}}
}
