# First-cut sizes of the telescopic OTA

The sizes of the first cut of the gain-boosted telescopic OTA come from the hand calculation below, which rests on a few ngspice operating points and predates the tool's models and gm/ID tables. Its sizes are in `design/telescopic_ota/sizes.toml`. The topology follows the thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 4.7, with the symmetric-load switched-capacitor CMFB of section 4.3 and the booster placement of section 4.6.

Every transistor is built from one unit finger, 12 um wide for both `nfet_01v8` and `pfet_01v8`, and is sized by its finger count and length only. The netlist writes each device as `w=12 nf=1 m=fingers`. The first cut was drawn with 4 um fingers. At the layout step the unit went to 12 um, because the extracted netlist of 383 fingers cost too much to simulate, and the cell now has 160. The finger counts were divided by three or rounded, so that the main-branch devices keep their width and every device keeps its current density at the new bias unit. A 12 um finger and every multiple of it lie in the kit's widest model bin (W from 7 to 100 um), which the gm/ID tables also use.

The first cut drew MRPT at 6 um. It is now 5.5 um, which raises `xp` by 30 to 41 mV and gives the PMOS cascode the headroom that the output swing needs at 125 °C (`doc/benches.md`, Headroom at 125 °C). The operating points, margins and swing below are those of the current sizes, from `make first-cut`. The DC gain, unity-gain frequency and replica figures are the first cut's at 6 um, and the change moves the DC gain on the RC netlist by at most 0.11 dB.

The bias unit is 30 uA. The reference diode MB0 is one finger, and it must run at the 2.5 uA/um of the tail device MN, so the unit tripled with the finger width. The currents of the bias network, the replica and the booster sensing devices tripled with it.

## Circuit

| group | devices | L (um) | fingers | current at tt 27 °C (uA) |
|---|---|---|---|---|
| tail | MN | 0.5 | 18 | 488 |
| input pair | MNI1, MNI2 | 0.15 | 4 | 230 |
| NMOS cascodes | MNC1, MNC2 | 0.25 | 4 | 201 |
| PMOS cascodes | MPC1, MPC2 | 0.25 | 8 | 201 |
| PMOS loads | MP1, MP2 | 0.5 | 8 | 229 |
| NMOS-cascode boosters | MBN1*, MBN2* | 0.25 and 0.5 | 1 to 2 | 86 each |
| PMOS-cascode boosters | MBP1*, MBP2* | 0.5 | 1 to 4 | 83 each |
| bias and references | MB0 to MB2, MRN, MRNS, MRPT, MRPS, MRP | 0.5 to 8 | 1 to 2 | 30 per branch |
| replica of MP | MPR, MPCR, MRR | 0.5 and 0.25 | 1 | 30 |
| CMFB | C1 (four, 5 x 5 um), C2 (two, 10 x 10 um), 16 transmission gates | 0.15 | 1 + 1 | none |

The currents are those of the `op_points` deck below. A booster's current is its tail plus its sensing device (57 + 29 uA for the NMOS booster, 55 + 28 uA for the PMOS booster).

Each booster is a differential pair with a current-mirror load. Its input is level-shifted from the cascode source by a diode-connected sensing device whose source sits on that node (MBN1S on `xn1`, MBP1S on `xp1`), so the booster input does not limit the output swing. The pair and the sensing device run at the same current density, so the booster's tail node sits at the cascode source level at every corner. The NMOS boosters compare against `vrefn`, which is a long diode (MRNS, L = 8 um) standing on the tail node, so `xn` tracks the tail by a V_GS difference. The PMOS boosters compare against `vrefp`, which is a diode (MRPS) below a triode device (MRPT, L = 5.5 um) that sets MP's source-drain voltage.

The CMFB level shift comes from the replica column: MPR is one finger of MP, MPCR one finger of MPC with its gate on `vrefp`, so MPR sits near MP's source-drain voltage, and MRR sinks one unit current. The replica gate `cmref` is the V_bias of section 4.3, and C1 stores `vcm` minus `cmref`.

The replica only holds if one finger of MP carries the unit current. MNI carries half of MN's current less half of MRNS's, MNC carries MNI's current less that of MBN1S, and MP carries MNC's current plus that of MBP1S. With one unit current in each of MRNS, MBN1S and MBP1S, MP carries half of MN's current less half a unit. MN runs 10 % below its mirror ratio of 18 because its V_DS is 0.23 V against 0.70 V on MB0, so MP carries 229 uA at tt 27 °C. Divided by three, MP would have had 9 fingers and 25.5 uA per finger against 29.8 uA in the replica, and the replica error of the `ac` bench on the schematic was 12.0 to 18.2 mV over the nine points. MP has 8 fingers instead, which gives 28.6 uA per finger and the 0.18 V of V_DSAT that MP had in the 4 um cut.

## Operating points

The figures below were printed by `polesize deck doc/first_cut/op_points.spice --include netlist/telescopic_ota.spice --corner C --temp T` (`make first-cut`), which holds the output level at `vcm` with a DC servo on `cmfb`, as the `ac` bench does.

| device | figure | tt 27 °C | ss −40 °C | ff 125 °C |
|---|---|---|---|---|
| MNI1 | gm/ID (1/V) | 15.8 | 18.5 | 12.9 |
| MNI1 | V_GS, V_DS (V) | 0.773, 0.192 | 0.837, 0.144 | 0.695, 0.255 |
| MNI1 | gm (mS) | 3.63 | 4.06 | 3.08 |
| MNC1 | gm/gds | 56 | 63 | 43 |
| MPC1 | gm/gds | 34 | 43 | 24 |
| MP1 | V_SD, V_DSAT (V) | 0.291, 0.183 | 0.259, 0.160 | 0.326, 0.211 |
| MN | V_DS (V), current (uA) | 0.226, 488 | 0.160, 468 | 0.305, 507 |
| all | supply current including `ibias` (uA) | 887 | 852 | 920 |

Every device but MRPT and the CMFB switches is in saturation at the three points. The deck prints the least V_DS − V_DSAT over them as `least_margin_mv`, which is 108, 80 and 116 mV. The 80 mV belong to MNI at ss −40 °C, the others to MP.

The input pair has less gm than in the 4 um cut (4.06 mS at tt 27 °C), for two reasons. MNI carries 230 uA against 245 uA, because MN carries 488 uA against 500 uA and the current of MRNS, which comes out of the tail, tripled. Also, at equal current density the 12 um finger gives about 6 % less gm/ID than the 4 um one (15.8 against 16.8 1/V at 4.8 uA/um, L = 0.15 um, in the tt 27 °C tables of either width).

## DC gain

The booster gains follow from their pair and load: A1 = gm/(gds_pair + gds_load) = 447/(3.69 + 10.43) = 32 for the NMOS booster and 347/(2.41 + 5.88) = 42 for the PMOS booster, at tt 27 °C. The output resistance of each side is r_out = (1 + A1)·gm2/(gds2·gds1) (thesis section 4.6, equation 4.24, in its simplified form, and not equation 4.14 as printed):

| side | r_out (MΩ) |
|---|---|
| NMOS, (1 + 32)·3.48 mS/(62.6 uS·387 uS) | 4.7 |
| PMOS, (1 + 42)·2.52 mS/(76.2 uS·48.1 uS) | 29.4 |
| in parallel | 4.0 |

The gain is gm1·r_out = 3.63 mS·4.0 MΩ = 14 700, or 83.3 dB. The `ac` bench on the schematic measured 84.3 dB at tt 27 °C and 77.6 to 87.5 dB over the nine PVT points (`signoff sim signoff/telescopic_ota.toml ac --schematic`), so the hand figure is within 1.0 dB of the simulation. The gain of the 12 um layout has not been extracted yet.

| point | DC gain (dB) | unity-gain frequency (MHz) | replica error (mV) |
|---|---|---|---|
| tt −40 °C | 85.1 | 522 | 2.8 |
| tt 27 °C | 84.3 | 432 | 2.7 |
| tt 125 °C | 82.4 | 381 | 2.7 |
| ss −40 °C | 87.5 | 499 | 4.0 |
| ss 27 °C | 87.4 | 434 | 3.7 |
| ss 125 °C | 85.9 | 382 | 3.9 |
| ff −40 °C | 81.0 | 557 | 1.6 |
| ff 27 °C | 80.1 | 451 | 1.9 |
| ff 125 °C | 77.6 | 369 | 2.1 |

## Feedback factor and load

The MDAC of the plan has Cs = Cf = 1 pF and CL = 0.5 pF per side. The OTA input adds MNI's gate capacitance (34 fF) and about 15 fF of wiring, so Cin ≈ 0.05 pF.

- β = Cf/(Cs + Cf + Cin) = 1/2.05 = 0.49
- C_Leff = CL + Cf·(Cs + Cin)/(Cs + Cf + Cin) + C_cmfb + C_out = 0.5 + 0.51 + 0.26 + 0.10 = 1.37 pF

C_cmfb is C2 plus the C1 that is connected at the time (208 fF + 54 fF from the kit's area and fringe figures), because `cmfb` is a virtual ground for the differential signal. C_out is an estimate of the drain junctions and wiring. For the schematic the hand figure gm1/(2π·1.26 pF) = 458 MHz, with the 1 pF load and C_cmfb, lies 6 % above the 432 MHz simulated at tt 27 °C. The extraction of the 4 um layout gave 312 MHz against 481 MHz on its schematic, which pointed to about 0.7 pF more per output than the estimate has. The settling estimate below still uses 0.10 pF and must be redone with the extracted load of the 12 um layout. At the high capacitor corner the MIM parts grow by 12 %, which takes C_Leff to about 1.53 pF. The switch resistance of the MDAC testbench is not in these figures yet.

## Settling estimate

Slewing then linear settling to 0.1 % of a 1 V differential step, with MN's current as the tail current (488 uA at tt 27 °C and 498 uA at ss 125 °C, where gm1 is 3.29 mS, from the `op_points` deck at ss 125 °C):

| quantity | tt 27 °C | ss 125 °C, high capacitance |
|---|---|---|
| differential slew rate, I_tail/C_Leff (V/ns) | 0.36 | 0.33 |
| closed-loop time constant, C_Leff/(β·gm1) (ns) | 0.77 | 0.95 |
| slewing ends at SR·τ (V) | 0.28 | 0.31 |
| slewing time (ns) | 2.0 | 2.1 |
| linear settling from SR·τ to 1 mV (ns) | 4.4 | 5.5 |
| total (ns) | 6.4 | 7.6 |

The worst case leaves 0.4 ns to the 8 ns limit, before the switch resistance and the charge sharing of the measured phase are counted. These are estimates and not a measurement: `settling` stays pending until the `mdac` bench runs.

## Swing

The output can move between `xn` plus MNC's V_DSAT and `xp` minus MPC's V_DSAT on each side. With `vcm` at 1.0 V the nearer limit sets the differential swing, four times its distance from `vcm`:

| corner | lower limit (V) | upper limit (V) | differential swing (Vpp) |
|---|---|---|---|
| tt 27 °C | 0.51 | 1.37 | 1.50 |
| ss −40 °C | 0.37 | 1.42 | 1.70 |
| ff 125 °C | 0.68 | 1.31 | 1.26 |

The upper limit binds at every corner, at ff 125 °C by 4 mV only, so the window there is centred on `vcm`. The `swing` bench holds the outputs about the common mode that the cell keeps in the MDAC, 23 to 26 mV above `vcm` on the RC netlist, and its 6 dB band ends before either cascode leaves saturation. On the schematic at ff 125 °C its edge lies 102 mV inside the limit above (`doc/benches.md`, Hand check), so these figures are upper bounds. The bench reads 1.09 to 1.10 Vpp at 125 °C.

## CMFB switches

Each CMFB switch is a transmission gate of one finger of each type at L = 0.15 um. `doc/first_cut/cmfb_switch.spice` sweeps its resistance from 0.5 to 1.3 V. The worst is 14.2 kΩ at ss −40 °C, near 1.0 V, where both devices are close to threshold (design review R1). On one C1 of 54 fF that is a time constant of 0.77 ns, or 13 time constants in the 10 ns half period at 50 MS/s.

## Known weaknesses

- MN runs 10 % below its mirror ratio because its V_DS is 0.23 V against 0.70 V on MB0. MP's 8 fingers absorb most of this, and the replica carries 4 % more current per finger than MP at tt 27 °C. The replica error (`cmfb` minus `cmref`) is 1.6 to 4.0 mV over the nine points on the schematic, against the 20 mV budget for systematic error, mismatch and injection together. It has not been measured on an extracted 12 um netlist.
- The booster sensing devices carry 29 uA each, three times the 4 um cut's, and MBN1S takes its current out of the NMOS cascode. Together with MRNS's share of the tail, this leaves MNC with 201 uA against MNI's 230 uA, and the unity-gain frequency on the schematic at tt 27 °C is 432 MHz against 481 MHz in the 4 um cut. The supply current rose by about 140 uA at each of the three points.
- The extracted output load of the 4 um layout was about 0.7 pF per side larger than the hand estimate, so the settling margin above is smaller than it reads.
- The output swing is 1.088 Vpp at ss 125 °C and 1.089 Vpp at ff 125 °C on the RC netlist, 9 % above the 1.0 Vpp row, with the output common mode 23 to 26 mV above `vcm`. A common mode closer to `vcm` would widen it at ss and narrow it at ff.
- The booster output excursion during slewing is not limited yet (design review R9).
