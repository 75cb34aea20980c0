# Boosters

Each of the four cascodes of the telescopic OTA has its own booster, a differential pair with a current-mirror load that senses the cascode source through a diode level shifter and drives the cascode gate (`gn1`, `gn2` for MNC1 and MNC2, `gp1`, `gp2` for MPC1 and MPC2). Each booster closes a loop of its own through its cascode, inside the main loop of the amplifier. The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters, section 4.6, inequality 4.27) places the booster's unity-gain frequency above the closed-loop bandwidth and below the main amplifier's second pole. On the extracted first cut the step of the `mdac` bench rings and settles late, and the main loop has 77 to 84° of margin (`doc/benches.md`), so the booster loops are measured here on their own by the `booster` bench, and predicted by the booster loop and recovery models.

## The `booster` bench

The `booster` bench measures the loop gain of the four boosters in the amplify phase of the MDAC, with Cs = Cf = 1 pF, CL = 0.5 pF per side and the main loop closed. The same run also measures the main loop with the booster loops closed. The circuit around the cell is that of the `loop` bench, with the φ2 switches at their on state, the decision D = −1, the operating point at the settled residue and `cmfb` held by the slow servo.

`benches/booster.py` is a command bench. It copies `$SIGNOFF_NETLIST`, moves the booster outputs onto new pins of the cell, writes `booster.sp` from `benches/booster.spice`, the probed netlist and `$SIGNOFF_HEADER` into `$SIGNOFF_DIR`, and runs one `sp` analysis from 1 kHz to 10 GHz with 10 points a decade. The loop gains are computed from the port admittances with NumPy, and every element that the script adds lies outside the cell.

| figure | meaning |
|---|---|
| `pm_n_deg`, `ugf_n_mhz` | phase margin and unity-gain frequency of the NMOS booster loops (`gn1`, `gn2`) |
| `pm_p_deg`, `ugf_p_mhz` | the same for the PMOS booster loops (`gp1`, `gp2`) |
| `crossover_mhz`, `pm_main_deg` | crossover and phase margin of the main loop, booster loops closed |
| `ugf_n_ratio`, `ugf_p_ratio` | booster unity-gain frequency over the main loop's crossover |

A run fails with one line on standard error when the netlist cannot take the probe, when ngspice reports an error or needs its transient fallback for the operating point, and when a loop gain does not fall through 1 in the sweep.

### Where the probe is placed

Each booster drives its output through two devices, the amplifier device and its load (XMBN1A and XMBN1LA on `gn1`, XMBN2A and XMBN2LA on `gn2`, XMBP1A and XMBP1LA on `gp1`, XMBP2A and XMBP2LA on `gp2`). The script finds them by connectivity. Every transistor with its drain or source on a piece of one of the four nets is an output device, and that terminal moves onto a new pin. The cascode gates on these nets are not moved. Drain and source may be swapped in the RC netlist, so both terminals are checked.

The extraction splits every device into its m fingers. The expected count is therefore derived from the schematic, which must show exactly two output devices on each net, and the moved fingers must match its fingers by model, width and length. On the current sizes that is 1 + 2 = 3 terminals on every output. A count of one more or one less stops the run with a line that names the net and both counts.

On the current layout the three fingers of every booster land on three different pieces of the net, 5 to 103 Ω apart through the wiring. To keep that wiring, the script makes one branch for each piece. The fingers on a piece move onto their own node (`gn1_a0`, `gn1_a1`, `gn1_a2`), and the piece itself becomes a pin as well (`gn1_b0`, ...). The probe lies outside the cell between the two pins of every branch. On the schematic all fingers share the net, so each output has one branch.

| net | branches on the layout | fingers |
|---|---|---|
| `gn1`, `gn2` | 3 | XMBN*A 1, XMBN*LA 2 |
| `gp1`, `gp2` | 3 | XMBP*A 2, XMBP*LA 1 |

### The probes

Every probe is a Tian probe driven in antiphase, as in the `loop` bench, and is solved from the same formulas. The two NMOS boosters form one probe and the two PMOS boosters another, because a one-sided probe on the asymmetric RC netlist shows a false low-frequency doublet. The main loop's probe lies between the cell outputs and the loads, as in the `loop` bench.

ngspice 45 inverts the port matrices of `sp` by cofactor expansion. A run with ten ports took about 17 s for each frequency, against about 0.01 s with six, so each probe has exactly two ports:

| ports | probe | series port | shunt port |
|---|---|---|---|
| 1, 2 | main loop | `outp`, `outn` against `loadp`, `loadn` | between `loadp` and `loadn` |
| 3, 4 | NMOS boosters | the branches of `gn1` and `gn2` | between the first piece of `gn1` and of `gn2` |
| 5, 6 | PMOS boosters | the branches of `gp1` and `gp2` | between the first piece of `gp1` and of `gp2` |

The series port puts +½ of its voltage in series with every branch of the first net and −½ with every branch of the second, through voltage-controlled sources, and reads back the same shares of the branch currents through current-controlled sources. The shunt port reaches its pieces through 1 F, so the operating point is that of the unprobed circuit. When one probe is read, the series ports of the other two are shorted, so their loops stay closed, and their shunt ports are open.

The shunt port sits on one piece of each net. Current-controlled sources that split the shunt current evenly over all pieces made the operating point fail at tt 27 °C. Which piece is used hardly matters (`doc/benches/booster_study.py shunt`, tt 27 °C):

| shunt port at | pm_n_deg | ugf_n_mhz | pm_p_deg | ugf_p_mhz |
|---|---|---|---|---|
| piece 0 of each net (the bench) | 36.38 | 362.2 | 36.08 | 260.4 |
| piece 1 of each net | 36.37 | 362.5 | 36.08 | 260.4 |
| piece 2 of each net | 36.33 | 362.4 | 36.01 | 260.7 |

### Checks

`tests/test_booster.py` places the probe in `tests/cases/booster/rc.spice`, a hand-made RC netlist of the four outputs with fingers on one, two and three pieces, and holds the moved terminals, the new pins and the probe lines exactly. A missing net, a net without its booster devices, a garbled netlist, one terminal too many, one too few and a finger of the wrong length each fail with their own message. The probe and the NumPy solution also read the loop gain of `tests/cases/booster/ideal_fingers.spice`, an ideal transconductor whose output on each side is split into two fingers, each on its own piece 30 Ω from the output node, in the capacitor network of the `loop` bench:

| case | by hand | measured |
|---|---|---|
| gm/2 per side, second pole at 100 MHz | 100 MHz, 45° | 100.000 MHz, 45.000° |
| output resistance 1591.5 Ω per side, no second pole, pieces 1 mΩ apart | 100 MHz, 135° | 100.000 MHz, 135.000° |
| gm negated | 225° | 225.000° |

The main loop reads the same phase margin as the `loop` bench at all nine points within 0.01°. Its crossover reads 0.35 to 0.64 % lower, because the script interpolates in log frequency, as `loop_check.py` does, where the `loop` bench's `meas` interpolates linearly. From the same data at tt 27 °C the linear interpolation gives 165.62 MHz against 165.63 MHz in the `loop` bench.

## Booster loops at the nine points

`signoff sim signoff/telescopic_ota.toml booster -j 2 --at temp=-40,27,125` on the RC netlist of the current layout:

| point | pm_n_deg | ugf_n_mhz | pm_p_deg | ugf_p_mhz | crossover_mhz | pm_main_deg | ugf_n_ratio | ugf_p_ratio |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 34.93 | 405.6 | 34.22 | 297.2 | 192.22 | 81.35 | 2.11 | 1.55 |
| tt 27 °C | 36.38 | 362.2 | 36.08 | 260.4 | 164.96 | 82.43 | 2.20 | 1.58 |
| tt 125 °C | 38.92 | 308.6 | 41.26 | 214.4 | 144.88 | 82.52 | 2.13 | 1.48 |
| ss −40 °C | 33.93 | 405.1 | 34.23 | 292.3 | 167.62 | 83.40 | 2.42 | 1.74 |
| ss 27 °C | 35.04 | 363.0 | 36.09 | 256.0 | 152.31 | 83.87 | 2.38 | 1.68 |
| ss 125 °C | 36.93 | 312.2 | 42.26 | 208.6 | 135.12 | 83.93 | 2.31 | 1.54 |
| ff −40 °C | 36.69 | 399.0 | 34.51 | 301.0 | 226.50 | 77.31 | 1.76 | 1.33 |
| ff 27 °C | 38.32 | 356.3 | 36.33 | 263.8 | 186.22 | 79.68 | 1.91 | 1.42 |
| ff 125 °C | 41.72 | 300.8 | 40.69 | 219.4 | 150.66 | 80.95 | 2.00 | 1.46 |

At tt 27 °C the booster loops have 36.4° (NMOS) and 36.1° (PMOS) of phase margin, with their unity-gain frequencies 2.20 and 1.58 times the crossover of the main loop, and the main loop has 82.4° at 165.0 MHz. The booster margins range from 33.9° (NMOS, ss −40 °C) to 42.3° (PMOS, ss 125 °C) over the nine points, and they are lowest at −40 °C. On the schematic the NMOS booster loops cross at 703 to 964 MHz and the PMOS loops at 413 to 568 MHz, so the parasitics of the layout about halve their unity-gain frequencies.

## Second pole of the booster loops

`doc/benches/booster_study.py poles` adds 20 fF outside the cell on both nodes of one pair at a time and reads the frequency at which the booster loop gain reaches −135°. Without other poles and zeros near it, that frequency is the second pole.

| 20 fF added at | loop | ugf (MHz) | pm (deg) | −135° at (MHz) | shift of −135° |
|---|---|---|---|---|---|
| none | NMOS | 362.2 | 36.38 | 295.6 | |
| `dn1`, `dn2` | NMOS | 348.5 | 31.62 | 258.5 | −12.6 % |
| `mn1`, `mn2` | NMOS | 352.7 | 36.19 | 284.6 | −3.7 % |
| `tn1`, `tn2` | NMOS | 359.9 | 37.01 | 297.2 | +0.5 % |
| `xn1`, `xn2` | NMOS | 362.4 | 35.47 | 290.7 | −1.7 % |
| `gn1`, `gn2` | NMOS | 329.6 | 40.34 | 294.1 | −0.5 % |
| none | PMOS | 260.4 | 36.08 | 211.0 | |
| `dp1`, `dp2` | PMOS | 250.6 | 33.47 | 191.5 | −9.3 % |
| `mp1`, `mp2` | PMOS | 256.1 | 35.21 | 203.6 | −3.5 % |
| `tp1`, `tp2` | PMOS | 259.5 | 36.35 | 211.3 | +0.1 % |
| `xp1`, `xp2` | PMOS | 259.4 | 35.32 | 207.2 | −1.8 % |
| `gp1`, `gp2` | PMOS | 238.7 | 40.15 | 212.3 | +0.6 % |

The second pole of each booster loop sits at its sensing node, `dn` for the NMOS boosters and `dp` for the PMOS boosters. Capacitance there moves the −135° point about three times as far as at any other node and costs the most margin. Capacitance on the outputs `gn` and `gp` lowers the unity-gain frequency and raises the margin, as on a dominant pole. The run at ss −40 °C, the point with the least NMOS margin, gives the same order (−12.7 % at `dn`, −8.8 % at `dp`, −3.9 % and −3.5 % at `mn` and `mp`).

```
build/venv/bin/python doc/benches/booster_study.py poles --netlist build/extracted/telescopic_ota.spice --jobs 2
```

The study takes its models from the corner sections of the kit's library rather than from signoff's header. Its baseline equals the bench at tt 27 °C and lies 0.3° below it at ss −40 °C.

## Booster outputs during the step

The `mdac` bench saves the four booster outputs and prints `booster_dip_mv`, the largest fall of `gn1` or `gn2` or rise of `gp1` or `gp2` from its settled level after the φ2 edge, and `booster_recovery_ns`, the time from the edge until all four outputs stay within 5 mV of their settled levels. During the slew the input device on one side turns off, and the NMOS booster of that side pulls its cascode gate down until the cascode passes no current, because the first cut has no keep-alive sink at the cascode source. The CI run of commit b912b06 read, on the RC netlist:

| point | booster_dip_mv | booster_recovery_ns | settle_ns |
|---|---|---|---|
| tt −40 °C | 794.0 | 9.55 | 10.68 |
| tt 27 °C | 749.6 | 9.49 | 10.73 |
| tt 125 °C | 703.3 | 9.71 | 8.89 |
| ss −40 °C | 830.0 | 10.05 | 11.34 |
| ss 27 °C | 800.8 | 10.07 | 11.43 |
| ss 125 °C | 757.1 | 11.27 | 11.59 |
| ff −40 °C | 720.7 | 8.97 | 9.05 |
| ff 27 °C | 654.1 | 8.82 | 8.17 |
| ff 125 °C | 593.0 | 8.95 | 8.92 |

The stretch row `booster_recovery` (at most 6 ns) is missed at all nine points, and so is the settling row. `booster_recovery_ns` is set by the last output to return, which at tt 27 °C is `gn1`: it moves only 172 mV but follows the ringing of the main output, while `gn2`, the output that falls by 750 mV, is back within the band at 7.97 ns (`doc/boosters/model_check.py`).

## Booster loop model

`polesize.models.booster_loop` (thesis sections 4.5 and 4.6) closes each booster through its own cascode. The booster output (`gn1`) drives the gate of MNC1, the cascode source (`xn1`) follows it, the diode-connected level shifter MBN1S carries `xn1` up to the sensing node (`dn1`), and the pair MBN1A and MBN1B compares `dn1` with `vrefn` and drives `gn1` again through its mirror load (mirror node `mn1`). The PMOS boosters are the mirror image and take the same inputs as magnitudes.

The main amplifier's output is a small-signal ground for this loop, because the closed main loop holds it. The lower device is a conductance gds1, the shifter's feed and the pair's tail are ideal current sources, and the tail node carries no capacitance. The cascode's gate-source capacitance c_gs is an input of its own, placed between the booster output and the cascode source. The source follows the gate with the gain A_x = gm2/G, about 0.76 for MNC1 and 0.80 for MPC1, so below the inner poles the output sees only c_gs·(1 − A_x) of it. C_g holds the rest of the output's capacitance (the cascode's gate-drain and gate-bulk parts, the booster's output devices, wiring and coupling to the other side), and C_x is the source's capacitance without c_gs. The loop is broken at the booster's output current, where the probe of the `booster` bench breaks it. Without c_gs the node equations of the cascode source, the sensing node, the tail, the mirror node and the output give

T(s) = gm2·gm_pair·gm_shift·(2·gm_mirror + s·C_m) / [2·(g_out + s·C_g)·(gm_mirror + s·C_m)·(C_x·C_d·s² + (C_x·gm_shift + C_d·(G + gm_shift))·s + G·gm_shift)],

with G = gm2 + gmb2 + gds1 + gds2 and gm_pair the gm of one pair device. At DC this is T0 = (gm2/G)·(gm_pair/g_out), the gain of the cascode source as a follower times the booster gain A1. The output pole is g_out/C_g and the mirror pole gm_mirror/C_m, with the mirror's zero at 2·gm_mirror/C_m. The cascode source and the sensing node are coupled through the shifter and give two real poles whose product is G·gm_shift/(C_x·C_d). Each pole is named after the node that stores more than half of its mode's energy (C·|v|²). With every inner pole far away, ω4 = (gm2/G)·gm_pair/(C_g + c_gs·(1 − A_x)). With c_gs the output, the cascode source and the sensing node form a cubic, and the bridge adds a zero at gm2/c_gs. Each pole is named after the capacitance it is most sensitive to, which for the inner pair of nodes is the node that stores most of the mode's energy.

`loop(gm2=…, gmb2=…, gds2=…, gds1=…, c_x=…, gm_shift=…, c_d=…, gm_pair=…, gm_mirror=…, c_m=…, g_out=…, c_g=…, c_gs=…)` takes keyword inputs only, each a single number, and all of them are required. gmb2, gds2, gds1 and c_gs may be zero, and every other input must be positive. A loop whose T0 is not above 1 has no unity-gain frequency and is refused.

| field | meaning |
|---|---|
| `dc_gain` | T0 |
| `unity_gain` | ω4 (rad/s), where \|T(jω)\| = 1 |
| `second_pole`, `second_node` | the lowest pole after the dominant one (rad/s), and its node: `output`, `cascode source`, `sensing` or `mirror` |
| `phase_margin` | 180° + arg T(jω4), in degrees |
| `poles`, `zero` | every pole with its node, lowest first, and the mirror zero |

| round point, hand calculation | hand | model |
|---|---|---|
| gm2 = 4 mS, gmb2 = 0.6 mS, gds1 = 0.3 mS, gds2 = 0.1 mS, so gm2/G = 0.8 | T0 = 0.8 · 0.5 mS/10 uS = 40 | 40 |
| gm_pair = 0.5 mS, g_out = 10 uS, C_g = 100 fF | ω4 ≈ T0·g_out/C_g = 4.0·10⁹ rad/s | 3.68·10⁹ rad/s |
| gm_shift = 0.5 mS, C_d = 50 fF, C_x = 100 fF | second pole ≈ gm_shift/C_d = 1.0·10¹⁰ rad/s, sensing node | 8.92·10⁹ rad/s, sensing node |
| gm_mirror = 1 mS, C_m = 20 fF | phase margin 180 − 88.57 − 21.80 − 4.16 − 4.57 + 2.29 = 63.2° | 63.3° |
| the same with the inner nodes a thousand times faster and c_gs = 50 fF | output sees 100 + 50·(1 − 0.8) = 110 fF, ω4 = 40 · 10 uS/110 fF = 3.636·10⁹ rad/s | within 0.1 % |

## Booster recovery model

`polesize.models.booster_recovery` (thesis section 4.6). While the main amplifier slews, the input device on one side is off. The NMOS cascode source of that side is then fed by the cascode and by the level shifter, whose current I_sense still flows into it, and is drained only by a keep-alive sink I_keep, where one exists. That leaves I_keep − I_sense in the cascode. When it is positive the cascode keeps conducting, the booster loop stays closed, and the booster output moves only by the swing that takes the cascode from its settled current down to I_keep − I_sense. Otherwise the loop opens and the output rails. The first cut has no keep-alive sink, so its NMOS booster outputs rail.

The output returns at the booster's output current I_out into C_g and then settles with the loop's time constant 1/ω4. The loop is linear below V_lin = I_out/(C_g·ω4), so an excursion V comes within the band ε in

t = delay + (V − V_lin)·C_g/I_out + ln(V_lin/ε)/ω4   for V > V_lin,

and in delay + ln(V/ε)/ω4 for ε < V ≤ V_lin. The delay is the time before the return starts, while the input device is off. The band is 5 mV on the booster output, about 0.5 mV at the OTA output.

| function | result |
|---|---|
| `cascode_current(keep_alive, sense)` | I_keep − I_sense, negative when the output rails |
| `keep_alive_needed(sense)` | the greatest I_sense over the corners given, which I_keep must exceed |
| `excursion(settled, limit, swing, keep_alive, sense)` | the swing when the keep-alive holds and the swing is the lesser, the distance to the rail otherwise |
| `recovery_time(excursion, current, c_g, omega4, band=5e-3, delay=0.0)` | the time above |

The cases of the third design review use I_out = 57 uA (the NMOS booster's tail), C_g = 165 fF, ω4 = 2π·366 MHz and a delay of 1.6 ns, chosen to reproduce its first three figures, which it gives without these inputs.

| case | hand calculation | model | design review |
|---|---|---|---|
| 366 MHz, 0.78 V | 1.6 + 1.823 + 1.480 = 4.903 ns | 4.903 ns | 4.9 ns |
| 165 MHz (C_g = 366 fF), 0.78 V | 1.6 + 3.303 · 366/165 = 8.926 ns | 8.926 ns | 8.9 ns |
| 137 MHz (C_g = 441 fF), 0.78 V | 1.6 + 3.303 · 366/137 = 10.423 ns | 10.423 ns | 10.4 ns |
| 366 MHz, 0.1 V with the keep-alive | 1.6 + 0.435 · ln(20) = 2.903 ns | 2.903 ns | near 4 ns |

No output current and C_g reproduce all four figures of the review with a 5 mV band: at a fixed ω4 the times for 0.78 V and 0.1 V can differ by at most ln(7.8)/ω4 = 0.89 ns. The model therefore expects the keep-alive to bring recovery near 2.9 ns rather than 4 ns.

## Models against the benches

`doc/boosters/model_check.py` holds both models against the benches once, at tt 27 °C on the RC netlist, and writes `doc/boosters/model_check.txt` in about 45 s on one core. It runs one operating point of the schematic in the set-up of the `loop` bench, reads the small-signal parameters and the BSIM4 capacitances of every booster device, adds the wiring capacitance of each net from `polesize parasitics` (`build/extracted/telescopic_ota.spice`), and takes c_gs from the cascode's gate row (−cgs + cgso of the kit's one BSIM4 instance). The bench figures are those of the `booster` bench in the `signoff run` with MRPT at 5.5 um, whose PMOS loops at tt 27 °C cross at 261.1 MHz with 35.6° against the 260.4 MHz and 36.1° of the table above. The targets are 15 % on the unity-gain frequency, 10° on the phase margin and 20 % on the recovery time.

| node, side 1 | device (fF) | wiring (fF) | model input (fF) |
|---|---|---|---|
| `gn1` | 93.8 | 58.3, 20.2 of it to `gn2` | C_g 91.9, c_gs 60.2 |
| `xn1` | 97.5 | 40.0 | C_x 77.2 |
| `dn1` | 65.4 | 57.1 | C_d 122.5 |
| `mn1` | 65.3 | 45.3 | C_m 110.6 |
| `gp1` | 148.5 | 60.6, 6.9 of it to `gp2` | C_g 105.6, c_gs 103.5 |
| `xp1` | 170.2 | 62.0 | C_x 128.8 |
| `dp1` | 111.4 | 48.5 | C_d 159.9 |
| `mp1` | 66.4 | 46.5 | C_m 112.8 |

| figure, side 1 | model | `booster` bench | result |
|---|---|---|---|
| `ugf_n_mhz` | 368.5 | 362.8 | +1.6 %, met |
| `pm_n_deg` | 41.8 | 36.4 | +5.5°, met |
| `ugf_p_mhz` | 248.0 | 261.1 | −5.0 %, met |
| `pm_p_deg` | 38.5 | 35.6 | +3.0°, met |

The model puts the second pole of both boosters at the sensing node, at 522 MHz (NMOS) and 292 MHz (PMOS), as the bench's study found. Counted whole in C_g, as the first form of the model did, c_gs read ω4 low by 20 % (289.5 MHz) and 32 % (176.9 MHz) and the margin 14 and 15° high, which missed every target.

The recovery model is held against `gn2`, the NMOS output that falls by 750.2 mV at tt 27 °C, with the tail current of its booster (57.3 uA), the whole gate node (C_g + c_gs = 149.1 fF, because a large dip leaves the cascode source behind), the loop's ω4 of 385.0 MHz and a delay of 3.50 ns, the time from the φ2 edge to the lowest point of `gn2` in the same run.

| figure | model (ns) | `mdac` bench (ns) | result |
|---|---|---|---|
| `booster_recovery_ns` | 6.46 | 9.48 | −31.8 %, missed |
| `gn2` back within 5 mV | 6.46 | 7.96 | −18.8 %, met |
| `gn2` return from its lowest point | 2.97 | 4.46 | −33.5 %, missed |

The return is first order in the model, while on the bench `gn2` overshoots its level before it settles, as a loop with 36° of margin does. The model leaves that ring out. `booster_recovery_ns` is set by `gn1`, which moves by only 172 mV but follows the ringing of the main output. The recovery model stays as it is and its miss is listed as `polesize:misses:booster_recovery_model`.

## Operating point and cost

The first form of the bench solved its operating point as the `loop` bench does, by dynamic gmin stepping from nothing (`noopiter`), in 830 to 1800 Newton iterations and 4.6 to 11.3 s a run. In one CI run the extraction named its pieces in another order, the netlist being otherwise the same, and at tt 27 °C and ss −40 °C every stepping method failed. ngspice then fell back to its transient operating point, which ran for more than 15 minutes. The same decks failed again when run alone, so the failure follows the order of the pieces and not the machine.

The script therefore solves the same bench on the schematic first (`start.sp`, one operating point) and starts every piece of every signal net of the RC netlist, and every probe pin, at the schematic's level of its net (`.nodeset`). The supply pieces are left out, because each nodeset makes every Newton step dearer and the supplies are held by their sources. Newton then starts there directly. The transient fallback is cut to two steps of 1 ns, so a start that still fails ends in the script's error within a minute. Both failing decks of that CI run then converged in 16 and 18 iterations, with the same figures.

| point | Newton iterations | run time on one core |
|---|---|---|
| tt −40, 27, 125 °C | 17, 8, 8 | 3.8 s at 27 °C |
| ss −40, 27, 125 °C | 9, 8, 7 | |
| ff −40, 27, 125 °C | 4809, 10, 8 | 28.7 s at −40 °C |

At ff −40 °C the direct start fails and dynamic gmin stepping takes over from the nodesets, which converges but costs 28.7 s, above the 15 s budget. That point stands as `polesize:misses:booster_cost`. The run times were taken with `.ci/run` on two other cores. The nine points took 52 s with `-j 4`, extraction included.

A single run outside signoff takes the header that signoff wrote for the point:

```
taskset -c 4 build/venv/bin/python benches/booster.py --netlist build/extracted/telescopic_ota.spice --header build/signoff/telescopic_ota.sim.booster/spec/booster/tt_temp_27.0/header.spice --folder build/studies/booster_tt27
```
