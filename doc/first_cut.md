# First-cut sizes of the telescopic OTA

The first cut of the gain-boosted telescopic OTA is sized by hand from a few ngspice operating points, before the tool's models and gm/ID tables exist. Its sizes are in `design/telescopic_ota/sizes.toml`. The topology follows the thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 4.7, with the symmetric-load switched-capacitor CMFB of section 4.3 and the booster placement of section 4.6.

Every transistor is built from one unit finger, 4 um wide for both `nfet_01v8` and `pfet_01v8`, and is sized by its finger count and length only. The netlist writes each device as `w=4 nf=1 m=fingers`. Note that the kit's model gives 23 % more current for `w=8 nf=2` than for two `w=4` devices at the same bias, so the finger form is the one that matches the extracted layout.

## Circuit

| group | devices | L (um) | fingers | current at tt 27 °C (uA) |
|---|---|---|---|---|
| tail | MN | 0.5 | 55 | 500 |
| input pair | MNI1, MNI2 | 0.15 | 12 | 245 |
| NMOS cascodes | MNC1, MNC2 | 0.25 | 12 | 236 |
| PMOS cascodes | MPC1, MPC2 | 0.25 | 22 | 236 |
| PMOS loads | MP1, MP2 | 0.5 | 27 | 245 |
| NMOS-cascode boosters | MBN1*, MBN2* | 0.25 and 0.5 | 1 to 4 | 48 each |
| PMOS-cascode boosters | MBP1*, MBP2* | 0.5 | 1 to 12 | 65 each |
| bias and references | MB0 to MB2, MRN, MRNS, MRPT, MRPS, MRP | 0.5 to 8 | 1 to 2 | 10 per branch |
| replica of MP | MPR, MPCR, MRR | 0.5 and 0.25 | 1 | 10 |
| CMFB | C1 (four, 5 x 5 um), C2 (two, 10 x 10 um), 16 transmission gates | 0.15 | 2 + 2 | none |

Each booster is a differential pair with a current-mirror load. Its input is level-shifted from the cascode source by a diode-connected sensing device whose source sits on that node (MBN1S on `xn1`, MBP1S on `xp1`), so the booster input does not limit the output swing. The pair and the sensing device run at the same current density, so the booster's tail node sits at the cascode source level at every corner. The NMOS boosters compare against `vrefn`, which is a long diode (MRNS, L = 8 um) standing on the tail node, so `xn` tracks the tail by a V_GS difference. The PMOS boosters compare against `vrefp`, which is a diode (MRPS) below a triode device (MRPT, L = 6 um) that sets MP's source-drain voltage.

The CMFB level shift comes from the replica column: MPR is one finger of MP, MPCR one finger of MPC with its gate on `vrefp`, so MPR sits at MP's source-drain voltage, and MRR sinks one unit current. The replica gate `cmref` is the V_bias of section 4.3, and C1 stores `vcm` minus `cmref`. Note that MP carries MPC's current plus the 10 uA of the PMOS booster's sensing device, so the per-finger current of MP (9.1 uA) and of the replica (9.9 uA) differ by MN's channel-length modulation, not by the booster currents.

## Operating points

The figures below were printed by `polesize deck doc/first_cut/op_points.spice --include netlist/telescopic_ota.spice --corner C --temp T`, which holds the output level at `vcm` with a DC servo on `cmfb`, as the `ac` bench does.

| device | figure | tt 27 °C | ss −40 °C | ff 125 °C |
|---|---|---|---|---|
| MNI1 | gm/ID (1/V) | 16.6 | 18.7 | 13.4 |
| MNI1 | V_GS, V_DS (V) | 0.788, 0.194 | 0.850, 0.144 | 0.713, 0.261 |
| MNI1 | gm (mS) | 4.06 | 4.41 | 3.39 |
| MNC1 | gm/gds | 54 | 62 | 43 |
| MPC1 | gm/gds | 35 | 40 | 29 |
| MP1 | V_SD, V_DSAT (V) | 0.327, 0.182 | 0.297, 0.160 | 0.359, 0.207 |
| MN | V_DS (V), current (uA) | 0.211, 500 | 0.148, 482 | 0.287, 516 |
| all | supply current including `ibias` (uA) | 745 | 718 | 771 |

## DC gain

The booster gains follow from their pair and load: A1 = gm/(gds_pair + gds_load) = 294/(2.19 + 6.34) = 34 for the NMOS booster and 345/(2.58 + 5.25) = 44 for the PMOS booster, at tt 27 °C. The output resistance of each side is r_out = (1 + A1)·gm2/(gds2·gds1) (thesis section 4.6, equation 4.24, in its simplified form, and not equation 4.14 as printed):

| side | r_out (MΩ) |
|---|---|
| NMOS, (1 + 34)·3.86 mS/(70.8 uS·400 uS) | 4.8 |
| PMOS, (1 + 44)·2.75 mS/(79.4 uS·50.9 uS) | 30.6 |
| in parallel | 4.1 |

The gain is gm1·r_out = 4.06 mS·4.1 MΩ = 16 700, or 84.4 dB. The `ac` bench on the schematic measured 85.7 dB at tt 27 °C and 79.6 to 88.3 dB over the nine PVT points (`signoff sim signoff/telescopic_ota.toml ac --schematic`), so the hand figure is within 1.3 dB of the simulation. On the extracted netlist `signoff run` measured 85.6 dB at tt 27 °C and 79.6 to 88.2 dB over the nine points.

## Feedback factor and load

The MDAC of the plan has Cs = Cf = 1 pF and CL = 0.5 pF per side. The OTA input adds MNI's gate capacitance (34 fF) and about 15 fF of wiring, so Cin ≈ 0.05 pF.

- β = Cf/(Cs + Cf + Cin) = 1/2.05 = 0.49
- C_Leff = CL + Cf·(Cs + Cin)/(Cs + Cf + Cin) + C_cmfb + C_out = 0.5 + 0.51 + 0.26 + 0.10 = 1.37 pF

C_cmfb is C2 plus the C1 that is connected at the time (208 fF + 54 fF from the kit's area and fringe figures), because `cmfb` is a virtual ground for the differential signal. C_out is an estimate of the drain junctions and wiring, and the extraction shows it is too low. With the `ac` bench's 1 pF load the unity-gain frequency is 312 MHz on the extracted netlist against 481 MHz on the schematic at tt 27 °C, which points to about 0.7 pF more per output than the schematic has. For the schematic the hand figure gm1/(2π·1.26 pF) = 513 MHz, with the 1 pF load and C_cmfb, lies 7 % above the 481 MHz simulated. The settling estimate below still uses 0.10 pF and must be redone with the extracted load. At the high capacitor corner the MIM parts grow by 12 %, which takes C_Leff to about 1.53 pF. The switch resistance of the MDAC testbench is not in these figures yet.

## Settling estimate

Slewing then linear settling to 0.1 % of a 1 V differential step, with the tail current of 500 uA:

| quantity | tt 27 °C | ss 125 °C, high capacitance |
|---|---|---|
| differential slew rate, I_tail/C_Leff (V/ns) | 0.36 | 0.33 |
| closed-loop time constant, C_Leff/(β·gm1) (ns) | 0.69 | 0.91 |
| slewing ends at SR·τ (V) | 0.25 | 0.30 |
| slewing time (ns) | 2.1 | 2.1 |
| linear settling from SR·τ to 1 mV (ns) | 3.8 | 5.2 |
| total (ns) | 5.9 | 7.3 |

The worst case leaves 0.7 ns to the 8 ns limit, before the switch resistance and the charge sharing of the measured phase are counted. These are estimates and not a measurement: `settling` stays pending until the `mdac` bench runs.

## Swing

The output can move between `xn` plus MNC's V_DSAT and `xp` minus MPC's V_DSAT on each side. With `vcm` at 1.0 V the nearer limit sets the differential swing, four times its distance from `vcm`:

| corner | lower limit (V) | upper limit (V) | differential swing (Vpp) |
|---|---|---|---|
| tt 27 °C | 0.50 | 1.32 | 1.26 |
| ss −40 °C | 0.37 | 1.37 | 1.46 |
| ff 125 °C | 0.68 | 1.26 | 1.03 |

The upper limit binds at every corner. A `vcm` of 0.96 V would centre the window at ff 125 °C and give 1.17 Vpp there. The 6 dB criterion of the `swing` bench allows some triode operation beyond these limits, so the figures are a lower estimate.

## CMFB switches

Each CMFB switch is a transmission gate of two fingers of each type at L = 0.15 um. `doc/first_cut/cmfb_switch.spice` sweeps its resistance from 0.5 to 1.3 V. The worst is 25.1 kΩ at ss −40 °C, near 1.0 V, where both devices are close to threshold (design review R1). On one C1 of 54 fF that is a time constant of 1.35 ns, or 7.4 time constants in the 10 ns half period at 50 MS/s. One finger of each type measured 49.6 kΩ there, which leaves only 3.7 time constants.

## Known weaknesses

- MN runs 9 % below its mirror ratio because its V_DS is 0.21 V against 0.70 V on MB0. The replica then carries 9 % more current per finger than MP, and the replica error (`cmfb` minus `cmref`) is 6.4 to 10.6 mV over the nine points on the schematic and 6.7 to 10.8 mV on the extracted netlist, against the 20 mV budget for systematic error, mismatch and injection together.
- The extracted output load is about 0.7 pF per side larger than the hand estimate, so the settling margin above is smaller than it reads.
- The upper swing limit binds, and ff 125 °C leaves only 0.03 Vpp of margin by the estimate above.
- The booster output excursion during slewing is not limited yet (design review R9).
