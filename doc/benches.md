# Testbenches of the telescopic OTA

The benches run the cell `telescopic_ota` in the circuit that it serves, the first stage of the pipeline: a 50 MS/s flip-around 1.5-bit MDAC with Cs = Cf = 1 pF and a next-stage load of 0.5 pF per side. `signoff run` runs each bench at the nine PVT points of the specification on the extracted RC netlist. Every element of the benches other than the cell is a kit device (the switches, their boost capacitors, Cs, Cf and CL) or an ideal testbench element (supplies, clocks, the reference current, the residue hold, the servo and the loop-gain probe).

| bench | deck | figures |
|---|---|---|
| `ac` | `benches/ac.spice` | `gain_db`, `ugf_mhz`, `replica_error_mv` |
| `mdac` | `benches/mdac.spice`, with `benches/mdac_post.py` | `settle_ns`, `final_error_mv`, `cm_error_mv`, `cm_drift_mv`, `idd_ma`, `slew_v_per_us`, `booster_dip_mv`, `booster_recovery_ns`, `settle_numpy_ns`, `settle_gap_ns` |
| `loop` | `benches/loop.spice` | `pm_deg`, `crossover_mhz` |
| `swing` | `benches/swing.spice`, with `doc/benches/swing_check.py` and `doc/benches/swing_headroom.py` | `swing_vpp`, `swing_low_v`, `swing_high_v`, `swing_peak_db`, `swing_end_low_v`, `swing_end_high_v`, `swing_cm_mv` |
| `mdac_mc` | `benches/mdac_mc.spice` | `offset_mv`, `cm_error_mv`, `cm_drift_mv`, `cmfb_shift_mv` |
| `noise` | `benches/noise.spice`, with `doc/benches/noise_check.py` | `input_nv_rthz`, `input_1khz_nv_rthz`, `gain_1khz_db` |
| `booster` | command bench `benches/booster.py` with `benches/booster.spice` (`doc/boosters.md`) | `pm_n_deg`, `pm_p_deg`, `ugf_n_mhz`, `ugf_p_mhz`, `crossover_mhz`, `pm_main_deg`, `ugf_n_ratio`, `ugf_p_ratio` |

## The `mdac` bench

### Circuit

The stage samples its input on Cs and Cf in φ1 while both OTA inputs are reset to `vicm`, and in φ2 connects the bottom plate of Cs to the DAC level of its decision and flips Cf around to the output. The Cs on the `inn` side drives `outp`, so its DAC level is `vcm` + D·`vref`/2. The measured case is Vin = 0 with D = −1 after a residue of −0.5 V, so the output steps by 1 V to the ideal residue of +0.5 V. Of the cases that end at +0.5 V this is the one in which charge sharing at the φ2 edge helps the OTA least (second review, charge-sharing case).

Every MDAC switch is an NMOS device of 12 um fingers at L = 0.15 um, two fingers in the φ1 switches and four in the φ2 switches, which sit in the loop. Its gate is driven by a clock-boosted driver after the thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 3.4.1, and the single-capacitor switch of its section 5.4. A 1 pF MIM capacitor is charged to the switch supply `vsw` while the switch is off and then stands between the level that the switch passes and its gate. The gate sits 1.66 to 1.68 V above that level at tt 27 °C, ss −40 °C and ff 125 °C (measured on the schematic), so the switch resistance does not depend on the level, and a plain kit transmission gate at 1.0 V and ss −40 °C (finding R1) is avoided. The drivers run from `vsw`, a testbench supply, so their charge does not enter the supply current of the cell.

The previous residue is held in φ1 by one floating source between the outputs through two ideal switches, so the output common mode stays with the CMFB (finding R10). The CMFB clocks of the cell are φ1 and φ2 at the `vdd` level.

### Clocks and phases

| time (ns) | phase | what happens |
|---|---|---|
| 0 to 9.6 | φ1 | sampling; the operating point is solved here |
| 9.4 | φ1e falls | the OTA inputs are released before the bottom plates (bottom-plate sampling) |
| 10.0 to 19.6 | φ2 | regular amplify phase; `cm_error_mv` is read at 19.55 ns |
| 20.0 to 29.6 | φ1 | sampling |
| 30.0 to 70.0 | φ2, held | measured amplify phase; the settled value is read at 69.9 ns |

Every edge takes 0.1 ns, and 0.3 ns lie between the fall of one phase and the rise of the other. The parameter `pre` of the deck puts that many more periods in front. Each clock is a PWL source in series with two pulse trains, the second delayed by `pre` periods and of opposite sign, because controlled sources or B-sources for the clocks made the KLU solver take 25 Newton iterations per time point instead of 2.6 (on the schematic at tt 27 °C).

### Operating point

The output common mode has a gain of several thousand from `cmfb`, so the deck starts at the CMFB's own steady state (finding R15): a servo sets `cmfb` = `cmref` + output common mode − `vcm` for the operating point. The plan asks for a 1 GH inductor in the servo path. On the RC netlist that inductor made KLU take 26 Newton iterations per time point (18 737 iterations for 706 points of the first 20 ns at tt 27 °C, against 1 217 for 442 points with a 1 GΩ resistor in its place), and the resistor left 4.1 mV of leakage drop on `cmfb` (on the schematic at tt 27 °C). These comparisons and the clock comparison above were run once on copies of the deck that are not kept. The path is therefore an ideal switch that is closed for the operating point and opens at 10 ps, so the operating point is exact and the servo does nothing during the transient.

### Figures

| figure | definition |
|---|---|
| `settle_ns` | time from the last rising φ2 edge (the 0.9 V crossing) to the last instant at which `outp` − `outn` is more than 1 mV from its value at 69.9 ns |
| `final_error_mv` | `outp` − `outn` at 69.9 ns against +0.5 V |
| `cm_error_mv` | magnitude of (`outp` + `outn`)/2 − `vcm` at the end of the regular amplify phase, 0.1 ns before φ2 falls through 0.9 V |
| `cm_drift_mv` | the same common mode one period later, 9.5 ns after the edge of the held phase, minus the first |
| `idd_ma` | mean current of `vdd` from 0 to 40 ns, two clock periods, `ibias` included |
| `slew_v_per_us` | 0.6 times the step over the time between its 20 % and 80 % crossings |
| `booster_dip_mv` | the largest fall of `gn1` or `gn2`, or rise of `gp1` or `gp2`, from its settled level after the edge |
| `booster_recovery_ns` | time from the edge until all four booster outputs stay within 5 mV of their settled levels |
| `settle_numpy_ns` | `settle_ns` computed again by `benches/mdac_post.py` from `mdac.raw` with NumPy |
| `settle_gap_ns` | `settle_numpy_ns` − `settle_ns` |

The project's configuration adds three rows to the specification's: `final_error` within ±1.95 mV (half an LSB of the eight bits after the stage), `cm_drift` within ±1 mV and `settling_numpy` within ±0.1 ns. A `[[goal]]` reads no figure of a single corner (finding R22), so these are rows.

### Results

`signoff sim signoff/telescopic_ota.toml mdac` on the RC netlist of the layout at commit 4cf3ebc:

| point | settle_ns | final_error_mv | cm_error_mv | cm_drift_mv | idd_ma | slew_v_per_us | booster_dip_mv | booster_recovery_ns |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 10.69 | 0.78 | 24.5 | 5.04 | 0.850 | 271.0 | 794 | 9.55 |
| tt 27 °C | 10.73 | 0.77 | 24.7 | 3.50 | 0.879 | 264.7 | 750 | 9.49 |
| tt 125 °C | 8.89 | 0.75 | 24.6 | 1.22 | 0.910 | 261.5 | 703 | 9.71 |
| ss −40 °C | 11.34 | 0.77 | 23.9 | 4.51 | 0.842 | 246.1 | 830 | 10.05 |
| ss 27 °C | 11.43 | 0.79 | 23.8 | 3.38 | 0.872 | 240.6 | 801 | 10.07 |
| ss 125 °C | 11.59 | 0.78 | 24.2 | 1.63 | 0.903 | 234.6 | 757 | 11.27 |
| ff −40 °C | 9.05 | 0.79 | 26.4 | 5.15 | 0.859 | 304.8 | 721 | 8.97 |
| ff 27 °C | 8.17 | 0.77 | 26.1 | 3.75 | 0.886 | 295.7 | 654 | 8.82 |
| ff 125 °C | 8.92 | 0.66 | 25.7 | 1.00 | 0.915 | 290.9 | 593 | 8.95 |

| row | limit | result |
|---|---|---|
| `settling` | at most 8 ns | missed at all nine points, 8.17 to 11.59 ns, worst ss 125 °C |
| `supply_current` | at most 2 mA | met, 0.842 to 0.915 mA |
| `cm_error` | at most 30 mV | met as read, 23.8 to 26.4 mV, but the reading is taken before the CMFB has settled (below) |
| `slew_rate` (stretch) | at least 250 V/us | missed at ss, 234.6 to 246.1 V/us; met elsewhere |
| `final_error` | ±1.95 mV | met, 0.66 to 0.79 mV |
| `cm_drift` | ±1 mV | missed at all nine points, 1.00 to 5.15 mV |
| `settling_numpy` | ±0.1 ns | met, the gap is at most 0.0001 ns |

On the schematic at tt 27 °C the same bench gives 6.30 ns, 7.5 mV of common-mode error and 0.895 mA.

### What limits the settling time

![mdac step](figures/mdac_step.png)

The step slews for about 4 ns, at 235 to 305 V/us, passes its settled value, overshoots by 75 to 235 mV with its peak 4.3 to 6.1 ns after the edge, and then rings with a period of about 1.3 ns. The output stays within 10 mV of its settled value only from 5.4 to 9.1 ns after the edge and within 1 mV from 8.2 to 11.6 ns. The overshoot and the ring, not the slewing or the linear settling, decide the figure. `doc/benches/mdac_plot.py` draws the chart above and prints this table from the same runs:

| point | move in the first 0.2 ns (mV) | overshoot (mV) | peak (ns) | within 10 mV (ns) | within 1 mV (ns) |
|---|---|---|---|---|---|
| tt −40 °C | 44.3 | 222.9 | 5.59 | 8.43 | 10.68 |
| tt 27 °C | 60.8 | 164.2 | 5.20 | 8.11 | 10.73 |
| tt 125 °C | 74.5 | 103.4 | 4.87 | 6.24 | 8.89 |
| ss −40 °C | 31.1 | 195.9 | 6.09 | 9.06 | 11.34 |
| ss 27 °C | 43.8 | 157.5 | 5.74 | 8.80 | 11.43 |
| ss 125 °C | 57.4 | 102.3 | 5.39 | 8.51 | 11.59 |
| ff −40 °C | 64.8 | 235.0 | 4.98 | 6.53 | 9.05 |
| ff 27 °C | 76.9 | 154.4 | 4.59 | 6.02 | 8.17 |
| ff 125 °C | 89.5 | 75.2 | 4.25 | 5.37 | 8.92 |
wrote doc/figures/mdac_step.png
wrote doc/figures/mdac_step.txt

The booster outputs show the cause, as the closed-loop step probe of `doc/layout.md` showed before. During the slew the input device on one side turns off, and the NMOS booster of that side pulls its cascode gate `gn2` from its settled 1.15 to 1.34 V down to 0.32 to 0.74 V, while `gn1` falls by only 0.16 to 0.18 V. `booster_dip_mv` is 593 to 830 mV. `gn2` returns and overshoots its level about 6 ns after the edge, and meanwhile the other side drives the output past its final value. The four booster outputs are back within 5 mV only 8.8 to 11.3 ns after the edge. The ring that follows is that of the booster loops, which the `booster` bench measures at 33.9 to 41.7° (NMOS) and 34.2 to 42.3° (PMOS) of phase margin over the nine points (`doc/boosters.md`). The overshoot is largest at −40 °C and smallest at 125 °C, and the settling time is longest at ss 125 °C, where the slew is slowest and the booster recovery longest.

The switches are not the limit. At tt 27 °C the step with a 20 ps time step settles within 0.02 ns of the 50 ps run, the φ2 switches carry the gate 1.67 V above the level they pass, and the output reaches −0.465 V 0.15 ns after the edge, the level of charge sharing alone (second review, charge-sharing case). The limits of the design are therefore those of the booster step (step 7 of the plan): a keep-alive current that keeps the NMOS booster loop closed while its input device is off, and the booster placement. The stretch row `slew_rate` misses at ss. The supply current, and with it the tail current, is within 4 % of tt there, while the MIM capacitors of Cs, Cf and CL are 12 % larger at the high capacitor corner of ss, and the slew rate falls by 9 % (264.7 to 240.6 V/us at 27 °C).

### Common mode

The CMFB is started at its DC steady state, which leaves out the charge that its switches inject on C1 at every transfer. What remains converges by about 0.6 per period (two transfers, each keeping C2/(C1 + C2) = 0.8 of the error in the model of `doc/models.md`), so the reading after one regular period is not the settled one, and `cm_drift_mv` shows it. `doc/benches/mdac_studies.py periods` runs the same bench with more periods in front (`pre`), on the RC netlist at tt 27 °C:

| periods in front | cm_error_mv | cm_drift_mv | run time, one thread (s) |
|---|---|---|---|
| 0 | 24.66 | 3.50 | 24 |
| 2 | 29.66 | 0.96 | 40 |
| 6 | 31.90 | 0.17 | 73 |
| 12 | 32.30 | 0.02 | 97 |

Two more periods change `cm_error_mv` by 5.0 mV, so the bench's reading after its start is 7.6 mV below the settled error of 32.3 mV, and the settled error misses the 30 mV row at tt 27 °C. Finding R15 expected a change below 1 mV. The case is listed as `polesize:misses:mdac_cm_convergence`, and the row `cm_drift` stays pending with it. The `mdac_mc` bench below starts from the steady state that a probe run of two periods finds. A probe of one period, tried once in a copy of this deck that is not kept (tt 27 °C), still read 1.45 mV low with a drift of 1.24 mV, because the first period after the operating point settles less than the later ones. A probe of two periods would add about 5 s to a run whose budget is 30 s, and the common mode would have to be read in the held phase. Running the bench long enough to settle would cost 70 s a run against its 30 s budget. On the schematic the settled error is 25.3 mV (12 periods in front), so the layout adds about 7 mV. The replica error of the `ac` bench is only 6 to 8 mV, so most of the settled error comes from switch injection and clock coupling in the CMFB, not from the replica.

`doc/benches/mdac_common_mode.py` shows where the common mode leaves the DC relation. It runs this bench on the RC netlist of `signoff extract` at ss 125 °C, with the kit library's ss section and so with nominal resistors and capacitors, and reads the voltage on C2 against the relation, s = `cmfb` − `cmref` − common mode + `vcm`, 0.1 ns before φ1e falls in the second φ1 and at the end of the first amplify phase, once as the bench runs and once with a held residue of +0.5 V, so that the output keeps its sign through the phase change:

```
signoff extract signoff/telescopic_ota.toml
build/venv/bin/python doc/benches/mdac_common_mode.py --corner ss --temp 125
```

| held residue | s, end of φ1 (mV) | s, end of φ2 (mV) | common mode, φ1 (mV) | common mode, φ2 (mV) | least input common mode (mV) |
|---|---|---|---|---|---|
| −0.5 V | −0.49 | −17.55 | +8.50 | +25.46 | −239.82 |
| +0.5 V | −1.99 | −19.65 | +10.04 | +27.19 | −239.82 |

In φ1 the common mode sits at the replica error and C2 within 2 mV of the relation. In the amplify phase s is 17 to 18 mV lower and the common mode as much higher, whether or not the residue changes sign. The step comes with the phase change, in which the input common mode of the OTA falls by 240 mV while the MDAC's input switches open. Which of the charges moved in that change stays on `cmfb` was not separated.

Finding R10 was run on the schematic at tt 27 °C with a copy of the netlist that puts a source of 15 mV in series with the replica's gate (`doc/benches/mdac_studies.py hold`). With the previous residue held differentially, as the bench does, the settled common-mode error grows by 20.3 mV (25.3 to 45.6 mV); with both outputs held against ground in φ1 it grows by 24.1 mV (31.4 to 55.5 mV), and it reads 6 mV higher with no offset at all. The floating hold is therefore kept, but the CMFB passes a replica error to the output by about 1.35 rather than 1, because the injection of its switches depends on the levels they pass.

| variant, tt 27 °C, schematic | cm_error_mv, 0 periods in front | cm_error_mv, 12 periods in front |
|---|---|---|
| residue held differentially, no offset | 7.51 | 25.29 |
| residue held against ground, no offset | 9.98 | 31.44 |
| held differentially, 15 mV on the replica | 22.66 | 45.60 |
| held against ground, 15 mV on the replica | 38.38 | 55.53 |

### NumPy settling and time step

`benches/mdac_post.py` runs after every run of the deck (`post =` of the bench). It reads `mdac.raw`, finds the last rising 0.9 V crossing of `phi2` and the settled value itself, computes the settling time with `polesize.waveform.settling_time`, and prints `settle_numpy_ns` and `settle_gap_ns`. It exits non-zero on a missing or garbled raw file, a missing vector, a missing or doubled `settle_ns` in the log, or a waveform that has not settled, and `signoff` then counts the run as failed. Its tests are in `tests/test_mdac_post.py`. Over the nine points the gap is at most 0.0001 ns, because both read the same samples with the same linear interpolation.

Finding R13 was run at tt 27 °C on the RC netlist with a maximum time step of 50 ps and of 20 ps (`doc/benches/mdac_studies.py step`). The bench keeps 50 ps.

| maximum step | settle_ns | settle_numpy_ns − settle_ns | cm_error_mv |
|---|---|---|---|
| 50 ps | 10.7317 | 0.000004 | 24.66 |
| 20 ps | 10.7137 | −0.000006 | 24.60 |

Both runs together took 59 s on two cores.

### Cost

One run on one core of the machine of `doc/ci_budget.md` took 26.5 s at ss 125 °C and 27.5 s at tt −40 °C, within the 30 s budget, and 22.9 s at tt 27 °C. About 5 s of it is reading the netlist. The transient costs about 0.25 s per simulated nanosecond.

## The `mdac_mc` bench

The bench is the `mdac` circuit cut to two amplify phases for the mismatch runs. The stage input is zero. The first amplify phase takes the decision D = 0, so its output is the offset of the stage times the ideal gain of 2, and the second takes D = −1 after the residue of −0.5 V, the regular phase of `mdac`. The switches, their drivers, the capacitors, the residue hold and the CMFB servo are those of `mdac`. `signoff run` runs it at tt 27 °C with the 40 mismatch samples of the specification, each with its own fixed seed. The kit's mismatch applies to every kit device of the run, the bench's switches included.

| time (ns) | phase | what happens |
|---|---|---|
| 0 to 1.6 | φ1 | the operating point, solved with the servo |
| 2.0 to 11.6 | φ2, D = 0 | `offset_mv` is read at 11.5 ns |
| 12.0 to 21.6 | φ1 | the residue of −0.5 V is held; the DAC levels change to D = −1 at 16.6 ns |
| 22.0 to 31.6 | φ2, D = −1 | `cm_error_mv` is read at 31.5 ns |

The first φ1 is cut to 1.6 ns, because the operating point is already that phase. The clocks are pulse sources of the 20 ns period, and the DAC levels a pulse source of two periods, so the parameter `pre` of the deck puts that many more pairs of periods in front of the two that are read.

| figure | definition |
|---|---|
| `offset_mv` | `outp` − `outn` at the end of the zero-input phase, divided by the ideal gain of 2 |
| `cm_error_mv` | magnitude of (`outp` + `outn`)/2 − `vcm` at the end of the regular phase |
| `cm_drift_mv` | the common mode at the end of the regular phase minus that at the end of the zero-input phase |
| `cmfb_shift_mv` | the offset by which the probe run moved the servo (below) |

### Start at the CMFB's steady state

The servo of `mdac` starts the CMFB at its DC relation (`cmfb` = `cmref` + output common mode − `vcm`), which leaves out the charge that the CMFB's switches inject at every transfer. The error converges by (C2/(C1 + C2))² per period, two transfers at C2 = 4·C1, so the reading of `mdac` one period after its start is 7.6 mV below its settled value at tt 27 °C (`mdac` section above), and a replica that is 50 mV off would be read at about half its error (second review, CMFB case).

`mdac_mc` therefore runs twice in one ngspice session, which keeps the sample's mismatch. A probe run of two periods at a 400 ps step starts from the DC relation and reads the state of C2, s = `cmfb` − `cmref` − common mode + `vcm`, at the end of the first three φ1 phases (s0, s1, s2). Each period keeps the ratio r = 0.64 of its distance to the steady state and adds a constant of its own, a = s1 − r·s0 for the first period (D = 0) and b = s2 − r·s1 for the second (D = −1). The pair of periods then settles at (b + r·a)/(1 − r²) at the end of its first φ1. The run that is read starts from the same operating point with the servo moved by that value minus s0, in series with the servo through the source `vshift`, at a 200 ps step. Against a probe at 100 ps and a run at 50 ps, the first reading of sample 2 moved by 0.38 mV and its reading eight periods later by 0.04 mV. The probe takes about half of the time points of a run (303 of 598 for sample 2).

The ratio is that of the capacitor areas (10 µm and 5 µm MIM squares). `doc/benches/mdac_mc_studies.py free` runs the bench without the shift for six pairs of periods on the RC netlist at tt 27 °C. From the second pair on, each change of s over two periods is 0.399 to 0.402 of the one before (r = 0.632 to 0.634), with and without a replica 50 mV off. The first two periods from the operating point change s by less (0.459), which the estimate does not model.

```
build/venv/bin/python doc/benches/mdac_mc_studies.py free --netlist build/extracted/telescopic_ota.spice
```

| state of C2 at the end of φ1 (mV), tt 27 °C, RC | start | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 periods |
|---|---|---|---|---|---|---|---|---|---|
| as drawn | 0.149 | −2.321 | −4.644 | −5.684 | −6.845 | −7.724 | −8.077 | −8.219 | −8.276 |
| replica gate 50 mV above `cmref` | 0.148 | −22.316 | −37.479 | −46.132 | −52.561 | −58.639 | −61.066 | −62.035 | −62.422 |

### Convergence

The second review asks that the reading equal the settled error within 1 mV for a sample whose replica is about 50 mV off. The kit's mismatch gives no such sample (the replica error of the `ac` bench lies between −4.9 and 15.2 mV over the 40 samples at tt 27 °C, with a sigma of 4.6 mV, from `signoff sim signoff/telescopic_ota.toml ac --corner tt --samples 40`), so `doc/benches/mdac_mc_studies.py start` runs the bench on a copy of the RC netlist with a source of 50 mV between `cmref` and the gate of the replica. The device is found by its nets (drain `xr`, gate on `cmref`), because the extraction renames devices. Each case runs as it is and with four more pairs of periods in front (`pre` = 4, eight periods longer), at tt 27 °C.

```
build/venv/bin/python doc/benches/mdac_mc_studies.py start --netlist build/extracted/telescopic_ota.spice
```

| netlist, tt 27 °C | `pre` | cm_error_mv | offset_mv | cm_drift_mv | cmfb_shift_mv |
|---|---|---|---|---|---|
| as drawn | 0 | 31.840 | 0.420 | 0.925 | −8.194 |
| as drawn | 4 | 32.080 | 0.432 | 0.049 | −8.194 |
| replica gate 50 mV above `cmref` | 0 | 131.297 | 0.435 | 0.638 | −63.612 |
| replica gate 50 mV above `cmref` | 4 | 130.962 | 0.422 | 0.513 | −63.612 |

The reading lies 0.34 mV above the run eight periods longer with the replica 50 mV off and 0.24 mV below it as drawn, within 1 mV, which closes the CMFB case of the second review. The first three mismatch samples, run by `signoff sim signoff/telescopic_ota.toml mdac_mc --corner tt --samples 3 --at pre=0,4`, read 0.29, 0.38 and 0.41 mV below their runs eight periods longer (38.978 against 39.269, 23.995 against 24.376 and 24.337 against 24.746 mV). The offset moves by less than 0.02 mV. `cm_drift_mv` does not show the convergence in this bench, because the zero-input phase lies before the state that the probe aims at. Settled, the two phases differ by −0.44 to +0.06 mV.

The replica offset of 50 mV raises the settled common-mode error by 99 mV, twice the offset, and 55 mV of it is the shift that the probe finds beyond the DC relation. The CMFB's switch injection therefore grows with the levels it passes. At 15 mV on the schematic (`mdac` section above) the factor was 1.35.

### Checks

`tests/test_mdac_mc.py` splices the bench's parameters and control section into `tests/cases/mdac_mc/levels.spice`, whose sources hold `cmfb`, `cmref` and the outputs at levels chosen so that s is 0.2, −2 and −4 mV at the three φ1 ends, the common mode 25 and 26.2 mV above `vcm` and the differential output 0.6 mV. The printed shift is −7.1138 mV and the figures 0.3, 26.2 and 1.2 mV, equal to the hand calculation. The tests also read a common mode below `vcm` as its magnitude, and fail a run that ends before the reading or a probe that ends before its second period. Two cases check that the study's replica edit finds exactly one device.

### Results

`signoff run` takes the 40 samples of the specification at tt 27 °C on the RC netlist. `make mc` runs 200 samples with the same seeds for the first 40, through `signoff sim signoff/telescopic_ota.toml mdac_mc --corner tt --samples 200`, and writes `build/mc/mdac_mc_spread.md` and the histograms `build/mc/mdac_mc_histogram.png` with `polesize mc-report`. It took 6 min 26 s on six cores of the machine of `doc/ci_budget.md` (36 min of processor time, 10.9 s a sample with the extraction), at the layout of commit 4cf3ebc, and ends with `signoff`'s status, which is a failure while a row misses. The 40-sample figures below are the first 40 samples of that run. With an earlier form of the deck (a probe at 200 ps and a run at 100 ps), the `.ci/run` of commit c6e2ddd read the same 40 samples as a `make mc` run within 0.013 mV, except sample 18 (7.37 mV against 7.72 mV). The extracted netlists of the two runs differ in the names of net pieces, which `signoff` numbers anew at each extraction.

```
make mc SAMPLES=200
build/venv/bin/python -m polesize mc-report build/signoff/telescopic_ota.sim.mdac_mc/spec/mdac_mc --out build/mc \
    --figure cm_error_mv --figure offset_mv --figure cm_drift_mv --figure cmfb_shift_mv
```

| figure | samples | mean | sigma | least | greatest | farthest from zero (sample) |
|---|---|---|---|---|---|---|
| `cm_error_mv` | 40 | 30.39 | 9.14 | 7.73 | 47.50 | 47.50 (11) |
| `offset_mv` | 40 | 0.53 | 2.96 | −5.26 | 11.13 | 11.13 (31) |
| `cm_drift_mv` | 40 | 0.88 | 0.24 | 0.30 | 1.42 | 1.42 (21) |
| `cmfb_shift_mv` | 40 | −7.39 | 5.24 | −17.13 | 5.52 | −17.13 (11) |
| `cm_error_mv` | 200 | 31.41 | 7.71 | 7.73 | 52.59 | 52.59 (61) |
| `offset_mv` | 200 | 0.55 | 2.79 | −6.20 | 11.13 | 11.13 (31) |
| `cm_drift_mv` | 200 | 0.84 | 0.22 | 0.30 | 1.42 | 1.42 (21) |
| `cmfb_shift_mv` | 200 | −7.99 | 4.39 | −20.05 | 5.52 | −20.05 (61) |

The row `cm_error_mismatch` (every sample at most 30 mV) fails. 21 of the 40 samples lie above 30 mV, and 118 of the 200. Two causes add up. The circuit as drawn already settles at 32.1 mV (convergence study above), of which the replica gives about 7 mV (`replica_error_mv` of the `ac` bench) and the rest is charge that the CMFB's transmission gates inject onto C1 and C2 at every transfer. Mismatch then spreads the error with a sigma of 7.7 mV. The part of it that the DC relation does not carry, the sample's own injection, shows in `cmfb_shift_mv` with a sigma of 4.4 mV, and the replica's mismatch passes to the output with more than unit gain, as the 50 mV case shows. Smaller CMFB switches or dummy switches, and a replica error held well inside the 20 mV budget, belong to the sizing step. The stretch row `offset_mismatch` (sigma at most 3 mV) is met, with 2.96 mV over the 40 samples and 2.79 mV over 200.

### Cost

One run took 13.6, 15.5 and 11.9 s in three runs on one idle core, one of them above the 15 s budget, and an `mdac` run on the same core took 26.3 s right after (tt 27 °C, sample 2 of the mismatch draw, `signoff`'s own deck). The machine's speed drifts by up to a third within an hour, so the count of work is the steadier measure: a run of `mdac_mc` takes 2321 Newton iterations at 657 time points, against 4024 at 1551 for an `mdac` run, 58 % of its work for half its budget. The run over the budget stands as `polesize:misses:mdac_mc_cost`. Without nodesets the operating point fell back to source stepping (8 s a run), and without those on the four booster outputs to dynamic gmin stepping (2.4 s each of the two times). The residue hold keeps a fixed value, because a step on that floating source made a run about seventy times as long, and `vshift` lies in series with the servo, because a controlled source that read the node of a source of its own made a run about ninety times as long.

## The `loop` bench

The loop is broken at each cell output, between the output pin and the rest of the amplify-phase network, with the φ2 switches at their on state, the kit capacitors of `mdac` and the decision D = −1. The operating point sits at the settled residue (`outp` = `vcm` + 0.25 V, `outn` = `vcm` − 0.25 V, both inputs at `vicm`), set by 1 GΩ feedback paths with offset sources, and `cmfb` is held by a slow servo through 1 GΩ, as in the `ac` bench. The gates of the switches stand 1.67 V (Cf switch) and 1.68 V (DAC switch) above the levels they pass, the on-state levels of the boosted drivers of `mdac`. The Cf switch gate takes that level through 1 GΩ and follows the output through 1 F, as it follows it through the boost capacitor in `mdac`. A voltage source from the output to the gate made the operating point fail at tt 125 °C.

The probe is a Tian probe (Tian, Wang and Middlebrook, 2001) driven in antiphase on both sides, computed from differential quantities, because the RC netlist is not symmetric. One `sp` analysis gives the admittances of four ports, a series port between each output pin and its load and a shunt port on each load, and the control section solves the voltage and the current run of the probe from them:

| quantity | definition |
|---|---|
| tv | −(va,p − va,n)/(vb,p − vb,n) with the series ports driven by +½ and −½ and the shunt ports open; a is the cell side, b the load side |
| ti | current into the cells over current into the loads, with the series ports shorted and +½ and −½ driven into the loads |
| T | (tv·ti − 1)/(tv + ti + 2), positive for negative feedback |
| `crossover_mhz` | the first fall of \|T\| through 1 |
| `pm_deg` | 180° plus the phase of T there |

One `sp` analysis solves the operating point once, where two `ac` runs would solve it twice (about 20 s a run on the RC netlist against 10 to 14 s). On the schematic at tt 27 °C a deck with two separate `ac` runs, made once for this comparison and not kept, gave 198.717 MHz and 86.6245° against 198.721 MHz and 86.6244° from the `sp` form.

### Checks

`tests/test_loop.py` splices the bench's own probe and control section into `tests/cases/loop/ideal_loop.spice`, an ideal differential transconductor in the same capacitor network (β = ½, 1 pF on each output), whose loop gain is known by hand:

| case | by hand | measured |
|---|---|---|
| gm/2 per side, second pole at 100 MHz | 100 MHz, 45° | 100.000 MHz, 45.000° |
| output resistance 1591.5 Ω, no second pole | 100 MHz, 135° | 99.9999 MHz, 135.000° |
| gm doubled | 154.02 MHz, 32.99° | 154.34 MHz, 33.04° |
| gm negated | 225° | 225.000° |

`doc/benches/loop_check.spice` is the second simulation of the loop gain. It drives the cell open loop into the same network and ends the capacitors' top plates on a second cell at the same operating point, so the load and β include the input capacitance of the OTA. `doc/benches/loop_check.py` computes A·β from it and finds |A·β| = 1. `tests/test_loop.py` runs both decks on the schematic at tt 27 °C and holds the crossovers within 10 %.

| netlist, tt 27 °C | `loop` | A·β of `loop_check` | difference |
|---|---|---|---|
| schematic | 198.72 MHz, 86.62° | 198.58 MHz, 86.61° | +0.07 % |
| RC | 165.63 MHz, 82.43° | 164.86 MHz, 82.46° | +0.46 % |

```
build/venv/bin/python doc/benches/loop_check.py --include build/extracted/telescopic_ota.spice
```

### Results

`signoff sim signoff/telescopic_ota.toml loop` on the RC netlist of the layout at commit 4cf3ebc. The row `phase_margin` (at least 60°) is met at the nine points. The run times are single runs with `taskset` on one core each, two runs at a time, with `polesize deck` at the same points.

| point | pm_deg | crossover_mhz | run time (s) |
|---|---|---|---|
| tt −40 °C | 81.35 | 192.90 | 10.5 |
| tt 27 °C | 82.43 | 165.63 | 11.1 |
| tt 125 °C | 82.52 | 145.78 | 11.1 |
| ss −40 °C | 83.40 | 168.47 | 13.0 |
| ss 27 °C | 83.87 | 152.86 | 13.7 |
| ss 125 °C | 83.93 | 135.90 | 11.6 |
| ff −40 °C | 77.31 | 227.95 | 12.9 |
| ff 27 °C | 79.68 | 187.24 | 11.3 |
| ff 125 °C | 80.95 | 151.31 | 10.4 |

The main loop is therefore not why the `mdac` step rings. Its crossover, 136 to 228 MHz, lies where the plan expected it, and its margin is 77 to 84°. The ringing belongs to the booster loops inside the cell, which this probe at the outputs does not break.

The bench's operating point on the RC netlist depends on `.option noopiter` and dynamic gmin stepping, and earlier forms of the deck fell back to ngspice's transient start at some points. A failed operating point voids the run.

## The `swing` bench

`benches/swing.spice` measures the small-signal differential gain of the open-loop cell at 21 differential output levels, spread evenly between the most negative and the most positive level that the outputs can reach, and reports the span over which the gain stays within 6 dB of its peak. The levels are taken about the output common mode that the cell itself holds in the MDAC.

### Circuit

Every pin of the cell that the bench moves is held by an `sp` port: `outp` and `outn` at the common mode ± level/2, `inp` and `inn` at `vcm` ± the input difference/2, and `cmfb`. Each output carries 1 pF to ground, as in the `ac` bench, and the CMFB clocks are held in φ1 for every operating point.

Before the levels, the bench runs the MDAC of `benches/mdac.spice` on the same instance of the cell for its first period: φ1 with the −0.5 V residue of the period before held on the outputs, then an amplify phase with d = −1 that ends in a +0.5 V residue. The MDAC's capacitors and kit switches hang on the cell's pins through ideal switches that are closed for this transient only. Meanwhile the ports let go of the pins through 1 TΩ and the 1 pF loads are taken off, so the cell sees the MDAC of `mdac.spice` and nothing else. The CMFB starts at its DC relation and runs with the clocks of `mdac.spice`. The output common mode at the end of the amplify phase, where `mdac.spice` reads `cm_regular`, is the common mode of every level. In the `signoff run` below, `swing_cm_mv` lies within 0.15 mV of the common mode that the `mdac` bench reads at the same point, at each of the nine points.

The common mode that the cell holds in the MDAC is not the one that the CMFB's DC relation gives. On the RC netlist it lies 23.3 to 25.8 mV above `vcm` at the nine points, while the relation alone, with the clocks held, puts it 5.7 to 8.1 mV above `vcm` (the `ac` bench's `replica_error_mv`). The rest appears within the first amplify phase (`mdac` bench, Common mode). The probe reads the first period, as the `mdac` bench does. The settled level from which `mdac_mc` starts lies between 0.3 mV below and 1.8 mV above it at the three 125 °C points (24.7 to 25.1 mV, `signoff sim signoff/telescopic_ota.toml mdac_mc --samples 0` at each point), and 6.8 mV above it at tt 27 °C, where the swing has 40 % margin.

The level servo is a Newton loop in the control section. At each level it runs `sp` at 1 kHz (with `keepopinfo`), reads the DC currents of the two output ports and the real part of the port admittances, and moves the input difference and `cmfb` until the outputs carry no differential and no common-mode current. That point is the operating point of the open outputs at that level. The ends are found in the same way with the input overdriven by `vover` = ±0.6 V: the unknowns are then the level and `cmfb`. Each level starts from the two levels before it, extrapolated. A point is taken once the next correction is below 0.5 mV of level, 50 µV of input and 0.2 mV of `cmfb`. Where the gain is below a quarter of the gain at 0 V the input may be 2 mV off, and below a sixteenth any amount, because such a level lies far outside the band. A level that takes more than nine runs stops the run with an error.

The gain at a level comes from the admittances of the last `sp` run there: the outputs and `cmfb` are left open, the input is driven by +½ and −½, and the open voltages are solved from the 3-by-3 admittance system. This is the quantity that `ac.gain_db` reads at 1 kHz, and the 1 pF loads are part of it.

Each edge of the band is bracketed by the last of the 21 levels inside it and the first outside. The bracket is halved three times, each time with a level solved at its middle, and the edge is then interpolated in dB between the two levels left, which lie an eighth of the level spacing apart (about 19 mV on the cell).

No operating point of the bench has a loop in it, so each one is solved from scratch without a servo. Other forms were run once on copies of the deck that are not kept, at tt 27 °C unless stated:

| form | what was seen |
|---|---|
| `.dc` sweep of a level source, servo through 1 GΩ | under `ngbehavior=hsa`, which `signoff` sets, `.dc` solves every point from scratch; one operating point with the servo loops took 1400 iterations and about 7 s on the RC netlist |
| operating point and `ac` at each level, servo through 1 GΩ | at about 7 s an operating point, 21 levels would take about 150 s on the RC netlist |
| transient in 1 s steps, servo and outputs held by sources | precise on the schematic, but the run time changed from 5 s to more than 300 s with small changes of the deck, and the RC runs at ss −40 °C did not end |
| pins held through zero-volt sense sources, or b-sources that read the source currents | single operating points took 1600 to 17000 iterations on the RC netlist, against 20 to 50 with plain sources on the pins |
| plots of every `sp` run kept | 28 s a run on the RC netlist at tt 27 °C, against 16 s with each run's plots destroyed |
| `cmfb` port through an ideal switch, open for the probe | `sp` takes the switch as open, so the admittances lost `cmfb` and the common-mode Newton step diverged at 0 V |
| switch controls of the probe set only by their transient waveforms | under `ngbehavior=hsa` the transient's operating point takes the DC values, so the MDAC started detached; the controls are therefore set by `alter` around the transient |
| the 1 pF loads set to 1e-18 F for the probe | the transient of the tests' ideal amplifier, whose outputs were bare current sources, stopped on a time step too small, and with the loads at 0 it ran past 120 s; the loads are now set to 0 and the ideal amplifier carries 50 fF on each output |

### Figures

| figure | definition |
|---|---|
| `swing_vpp` | `swing_high_v` − `swing_low_v` |
| `swing_low_v`, `swing_high_v` | edges of the band in which the gain is at least half the peak gain, found from the peak level outwards and refined by three halvings, interpolated in dB |
| `swing_peak_db` | the largest gain of the 21 levels |
| `swing_end_low_v`, `swing_end_high_v` | the ends: the levels at which the outputs carry no current with the input overdriven by −0.6 V and +0.6 V |
| `swing_cm_mv` | output common mode of the MDAC probe at the end of its amplify phase, against `vcm`, at which every level is held |

The run log also lists each level with its gain and the input difference at which it was taken, and each halving of an edge. A run in which the gain stays within 6 dB of its peak up to an end, or whose probe does not reach the end of its amplify phase, fails.

### Checks

`tests/test_swing.py` runs the bench with `tests/cases/swing/ideal_amplifier.spice` in place of the cell, on the kit's tt models for the switches of the probe: each output takes gm·vid/2 less h(vod), so the gain is gm/(2·h′(vod)), a0 = 1000 near 0 V, a0·ratio from the knee to the clip and a0/1000 beyond, with the knee and the clip set for each side. The ends follow from gm·vover/2 = h(vod). Its own common-mode loop pulls the outputs towards `vcm` + cmoff through 5 mS and `cmfb` acts through 1 mS, so the probe settles at 5/6 of cmoff.

| case | by hand | bench |
|---|---|---|
| ratio 0.7, knee 0.5 V, clip 0.62 V | ends ±1.219329 V, edges ±0.610447 V, 1.220894 Vpp | −1.219330 / +1.219325 V, −0.610450 / +0.610444 V, 1.220894 Vpp |
| ratio 0.51, the last level inside the band just inside | edges ±0.609681 V, 1.219362 Vpp | −0.609676 / +0.609685 V, 1.219361 Vpp |
| ratio 0.49, that level just outside | edges ±0.502511 V, 1.005022 Vpp | −0.502510 / +0.502512 V, 1.005022 Vpp |
| knee 0.3 V and clip 0.42 V above zero | ends −1.219329 and +1.019529 V, edges −0.618354 and +0.418554 V | −1.219330 and +1.019533 V, −0.618354 and +0.418558 V |
| the same below zero | ends −1.019529 and +1.219329 V, edges −0.418554 and +0.618354 V | −1.019530 and +1.219325 V, −0.418553 and +0.618352 V |
| cmoff +30 mV and −10 mV | common mode +25.000 and −8.333 mV, swing unchanged | +25.012 and −8.331 mV, 1.220894 and 1.220898 Vpp |
| outputs that carry a fixed current | fails | fails: no operating point with the outputs at rest |
| a garbled expression in the amplifier | fails | fails with an ngspice error |

The halvings were held against six of them in a copy of `signoff`'s deck of the run below, which is not kept. At ss and ff 125 °C the band widened by 0.6 and 0.7 mV, so three halvings read the swing that much low.

### Hand check

At rest the boosters hold the cascode sources `xp` and `xn`. The output that rises takes its PMOS cascode MPC out of saturation when it reaches `xp` − |V_DSAT|, and the output that falls takes its NMOS cascode MNC out when it reaches `xn` + V_DSAT. With the outputs at the common mode ± level/2, the upper edge is the smaller of 2(`xp` − |V_DSAT,MPC| − CM) and 2(CM − `xn` − V_DSAT,MNC). `doc/benches/swing_check.py` runs the bench and `doc/benches/swing_check.spice` on the schematic at ff 125 °C, reads the operating point at rest with the device probes, computes both limits on each side, and also reads the gain at the last level inside the upper edge with the open-loop circuit of `benches/ac.spice`:

```
build/venv/bin/python doc/benches/swing_check.py --corner ff --temp 125
```

| quantity, schematic, ff 125 °C | value |
|---|---|
| `xp2`, \|V_DSAT\| of MPC2 | 1.4728 V, 0.1583 V |
| `xn1`, V_DSAT of MNC1 | 0.5613 V, 0.1199 V |
| output common mode at rest | 1.0011 V |
| MPC2 leaves saturation at | +0.6270 V |
| MNC1 leaves saturation at | +0.6398 V |
| swing by hand, MPC binding on both sides | 1.2539 Vpp |
| bench edges, swing | ±0.5250 V, 1.0501 Vpp |
| gain at +0.4715 V, bench and `ac` | 73.536 dB, 73.349 dB |

With MRPT at 5.5 um the two cascodes reach V_DS = V_DSAT within 13 mV of each other at ff 125 °C, and the PMOS cascode still binds by that much. The bench edge lies 102 mV inside the hand level. With both cascodes this close to the edge of saturation at the same level, the gain is down by 6 dB well before either leaves it, so the hand figure is an upper bound of the 6 dB swing. The bench and `ac` agree within 0.19 dB at the last level inside the band.

### Results

`signoff run` on the RC netlist of the layout with MRPT at 5.5 um (the commit that set that length). The row `output_swing` (at least 1.0 Vpp) is met at the nine points, with 8.8 % margin at ss 125 °C.

| point | swing_vpp | swing_low_v | swing_high_v | swing_peak_db | ends (V) | swing_cm_mv |
|---|---|---|---|---|---|---|
| tt −40 °C | 1.6284 | −0.8140 | 0.8144 | 84.80 | −1.5331, 1.5330 | 24.11 |
| tt 27 °C | 1.4013 | −0.7004 | 0.7009 | 84.16 | −1.5304, 1.5303 | 24.29 |
| tt 125 °C | 1.0980 | −0.5488 | 0.5492 | 82.41 | −1.5275, 1.5274 | 24.08 |
| ss −40 °C | 1.5731 | −0.7863 | 0.7868 | 87.21 | −1.5341, 1.5340 | 23.56 |
| ss 27 °C | 1.3492 | −0.6744 | 0.6748 | 87.24 | −1.5322, 1.5321 | 23.33 |
| ss 125 °C | 1.0880 | −0.5438 | 0.5442 | 85.91 | −1.5290, 1.5289 | 23.36 |
| ff −40 °C | 1.6923 | −0.8459 | 0.8463 | 80.79 | −1.5299, 1.5298 | 25.77 |
| ff 27 °C | 1.4560 | −0.7278 | 0.7282 | 79.97 | −1.5279, 1.5278 | 25.57 |
| ff 125 °C | 1.0892 | −0.5444 | 0.5448 | 77.74 | −1.5251, 1.5250 | 25.14 |

The swing depends on temperature far more than on the process corner: 1.57 to 1.69 Vpp at −40 °C, 1.35 to 1.46 Vpp at 27 °C and 1.09 to 1.10 Vpp at 125 °C. The two edges lie within 0.5 mV of each other at every point.

### Headroom at 125 °C and the length of MRPT

With MRPT at 6 um, as the first cut drew it, the bench read 0.959 Vpp at ss 125 °C, 1.005 Vpp at tt 125 °C and 1.037 Vpp at ff 125 °C. At 125 °C the output that rises takes MPC out of saturation first. `doc/benches/swing_headroom.py` reads V_DS − V_DSAT at rest of every device in the signal path on the schematic, with the outputs 24 mV above `vcm`, at the nine points and for several lengths of MRPT, the triode device that sets `xp` and with it MP's source-drain voltage (`doc/benches/swing_headroom.txt`):

```
build/venv/bin/python doc/benches/swing_headroom.py --jobs 2 > doc/benches/swing_headroom.txt
```

| MRPT L (um) | least MP margin | least MPC margin | xp at ss 125 °C (V) |
|---|---|---|---|
| 6 | 136.6 mV, ff −40 °C | 222.3 mV, ss 125 °C | 1.4197 |
| 5.5 | 99.1 mV, ff 125 °C | 264.7 mV, ss 125 °C | 1.4608 |
| 5.25 | 80.2 mV, ff 125 °C | 284.9 mV, ss 125 °C | 1.4803 |
| 5 | 61.8 mV, ff 125 °C | 304.5 mV, ss 125 °C | 1.4993 |
| 4.5 | 26.1 mV, ff 125 °C | 341.9 mV, ss 125 °C | 1.5355 |

At 6 um MP kept 137 to 162 mV above V_DSAT at every point, against 222 to 237 mV for MPC at 125 °C and 343 to 395 mV for MNC, so MP's source-drain voltage was the spare headroom. A shorter MRPT raises `xp` and moves that spare to MPC. Three lengths were run through `signoff run` on the RC netlist, each on a copy of the project with the layout drawn again:

| MRPT L (um) | output_swing, least (Vpp) | settle_ns, change at worst | booster_margin_p at 125 °C | cm_error_mismatch, greatest (mV) |
|---|---|---|---|---|
| 6 | 0.959, ss 125 °C | (8.17 to 11.59 ns) | 40.7 to 42.3° | 47.5 |
| 5.5 | 1.088, ss 125 °C | +9.6 %, ff −40 °C | 38.1 to 38.3° | 49.4 |
| 5.25 | 1.105, ff 125 °C | +10.3 %, ff −40 °C | 37.4 to 38.0° | 43.4 |
| 5 | 1.114, ff 125 °C | +10.7 %, ff −40 °C | 37.1 to 37.9° | 45.8 |

MRPT is drawn at 5.5 um, the longest of these that clears the row at every point. It keeps MP 99 mV above V_DSAT and moves the ringing of the `mdac` step at ff −40 °C by one cycle (9.05 to 9.92 ns), which stays below the tenth that a change may cost the listed `settling` miss. At 5.25 and 5 um that change passes a tenth. Against the first cut, the change costs at most 0.11 dB of DC gain and 0.02 nV/rtHz of input noise, and it moves the supply current by less than 1 uA. It lowers the PMOS booster's phase margin at 125 °C by 2.4 to 4.2°, within the listed `booster_margin` miss, the replica error by 0.3 to 0.4 mV, `cm_error` by 0.3 to 0.7 mV and `cm_drift` by up to 0.36 mV.

### Cost

A run takes about 40 `sp` runs and one transient of 19.8 ns. On one core with `taskset`, `signoff`'s own deck of the run above took 20.0 and 20.0 s at ss −40 °C, 18.0 and 20.4 s at tt −40 °C and 12.1 and 12.7 s at ss 125 °C, three runs at a time on separate cores, against the 25 s budget. An earlier run above the budget stands as `polesize:misses:swing_cost`.

## The `noise` bench

### Circuit

The cell runs open loop in the circuit of the `ac` bench: 1 GΩ from each output to the opposite input for the DC level, a slow servo on `cmfb` through 1 GΩ, 1 pF on each output and the CMFB clocks held. One source `vsig` drives both inputs, through ideal controlled sources of gain +½ and −½ and 1 F coupling capacitors, so the input-referred noise is per volt of differential input. The noise analysis of ngspice takes `v(outp,outn)` against `vsig` from 1 kHz to 10 MHz at 10 points per decade.

The three testbench resistors are noiseless (`noisy=0`), so only the devices and wiring of the cell count. With the three resistors noisy, the figures agree to six digits (schematic, tt 27 °C).

### Operating point

ngspice 45 runs no noise analysis with KLU, and Sparse 1.3 factors the RC netlist about nine times slower (17 ms against 1.8 ms per Newton iteration at ff −40 °C). Without nodesets the operating point needed gmin stepping already at tt 27 °C (1458 iterations, 37 s a run). The deck therefore sets nodesets at the schematic's tt 27 °C levels on the inputs and outputs (`vcm`), on `cmfb` (0.64 V) and on the four booster outputs `gn1`, `gn2` (1.24 V) and `gp1`, `gp2` (0.39 V). Newton then converges directly at all nine points, in 15 to 30 iterations on the RC netlist. Nodesets on the inputs, outputs and `cmfb` alone, or on 33 internal nodes, still left ss −40 °C in gmin stepping, and the set without `cmfb` left ff −40 °C in it (1558 to 1802 iterations, 34 to 46 s a run). These comparisons were run once on copies of the deck that are not kept.

When gmin and source stepping both fail, ngspice takes the end of a transient as the operating point and reports it only in a note. With the 1 F coupling capacitors that end is not a DC solution (a copy of an earlier form of the deck with both steppings disabled read 473 nV/rtHz at ff −40 °C). The bench therefore also prints the differential gain of the same run, which must match `gain_db` of the `ac` bench. At tt it does so within 0.002 dB at −40, 27 and 125 °C.

### Figures

| figure | definition |
|---|---|
| `input_nv_rthz` | input-referred noise density at 10 MHz, nV/rtHz, per volt of differential input |
| `input_1khz_nv_rthz` | the same at 1 kHz |
| `gain_1khz_db` | `onoise` over `inoise` at 1 kHz, the differential gain from `vsig` to `v(outp,outn)` |

`meas` takes no noise plot, so each figure is read at its own point of the sweep. A sweep without that point divides by zero, and the run fails.

### Checks

`tests/test_noise.py` splices the bench's five input sources and its control section into `tests/cases/noise/ideal_gain.spice`, an ideal differential stage with v(outp,outn) = gain·(v(inp) − v(inn)) made of noiseless controlled sources. A noisy resistor `rin` in series with `inp` appears at the input with its own density at any gain, and a noisy resistor `rout` in series with `outp` appears divided by the differential gain. A referral per side, or a source that drove one input only, would read twice the density and 6 dB less gain.

| case | by hand (nV/rtHz) | `input_nv_rthz` | `input_1khz_nv_rthz` | `gain_1khz_db` |
|---|---|---|---|---|
| gain 100, `rin` = 1 kΩ | √(4kT·1 kΩ) = 4.07137 | 4.071372 | 4.071372 | 40.000 |
| gain 10, `rin` = 4 kΩ | 8.14274 | 8.142743 | 8.142743 | 20.000 |
| gain 10, `rout` = 1 kΩ | 0.407137 | 0.4071372 | 0.4071372 | 20.000 |
| gain 40, `rout` = 1 kΩ | 0.101784 | 0.1017844 | 0.1017844 | 32.041 |

The tests also run a sweep that stops at 9 MHz, which must fail, and cover the hand check below: its tolerance just inside and just outside in both directions, a missing or garbled raw file, a spectrum without a point at 10 MHz, noise sources that do not add up to the total, and a run that printed no device figures. The 19 tests take about 5 s, most of it one run of the hand check on the schematic.

### Hand check

At 10 MHz the noise of the input pair is not white. On the schematic at tt 27 °C the flicker noise of the kit's devices is 68.9 % of the noise power, 7.82 nV/rtHz against 5.25 nV/rtHz of thermal noise. The total falls by 0.35 decades per decade between 1 and 10 MHz, and with the flicker exponent of the kit's nfet (EF = 0.84) flicker would equal thermal noise only at about 26 MHz. The hand check therefore compares the thermal part, which `doc/benches/noise_check.py` sums from ngspice's noise contribution of every device (all sources other than `1overf`), with a hand figure.

The kit gives no constant γ. Its nfet_01v8 and pfet_01v8 use BSIM4 `tnoimod = 1`, whose drain noise is 4kT·[(RNOIA·(gm + gmbs) + gds)² − RNOIB²·(gm + gmbs + gds)²]·Vdseff/Id, with RNOIA = 0.94 and RNOIB = 0.26 in every nfet bin and 0.69 and 0.34 in every pfet bin. The hand figure uses γ = that density over 4kT·gm at each device's operating point on the schematic, from the probes `@m.xdut.xmni1.msky130_fd_pr__nfet_01v8[gm]` (and `[gmbs]`, `[gds]`, `[id]`, `[vdsat]`), with Vdseff taken as `vdsat`. The velocity-saturation terms (TNOIA, TNOIB) are left out, because Vgsteff is small against EsatL at these overdrives. The share of each device obtained this way lies 1.6 to 3.8 % above ngspice's own contribution of that device, which fits Vdseff lying slightly below `vdsat`.

Four devices per side carry noise current straight into the signal path: the input device `XMNI1`, the load `XMP1`, and the two current sources that feed the level shifters of the boosters, `XMBN1F` into the source of the NMOS cascode through `XMBN1S` and `XMBP1F` out of the source of the PMOS cascode through `XMBP1S`. The booster holds the shifter's other end, so a feed's noise current also moves the cascode source by i/(gm + gmbs) of the shifter, and gds of the device below adds gds/(gm + gmbs) of the shifter to the transfer. With the differential gain gm1·Rout and one noise current on each side,

v² = Σ over both sides of 4kT·(γ·gm of `XMNI` + γ·gm of `XMP` + γ·gm·t² of `XMBNF` + γ·gm·t² of `XMBPF`) / gm1²

| device (side 1, side 2 equal) | gm (mS) | γ | transfer t | share (nV/rtHz) |
|---|---|---|---|---|
| `XMNI1` | 3.628 | 1.543 | 1 | 2.655 |
| `XMP1` | 2.190 | 1.045 | 1 | 1.698 |
| `XMBN1F` | 0.355 | 0.976 | 1.697 | 1.121 |
| `XMBP1F` | 0.449 | 1.918 | 1.110 | 1.156 |

The cascodes add nothing worth counting, because the booster holds each cascode's source, so the cascode's own noise current has no path to the output. ngspice gives the four cascodes together 0.02 nV/rtHz. The noise of the booster amplifiers appears at the cascode gates and reaches the output only through the conductance at the cascode source. ngspice gives all their other devices together 1.98 nV/rtHz, 14 % of the thermal power, which the hand figure leaves out.

| tt 27 °C, schematic | nV/rtHz |
|---|---|
| bench, `input_nv_rthz` | 9.421 |
| bench, thermal part | 5.250 |
| bench, flicker part | 7.823 |
| hand, thermal | 5.005 |
| hand against bench, thermal | −4.7 % |

The check fails unless the two thermal figures agree within ±30 %. A missing factor of 2 in the noise power on either side of the comparison, as from counting one side only, would put them 33 % or 35 % apart.

```
build/venv/bin/python doc/benches/noise_check.py
```

### Results

`signoff sim signoff/telescopic_ota.toml noise` runs the row `input_noise` at tt, ss and ff at 27 °C, since the row lists no temperatures. For the record the nine points were run with `--at temp=-40,27,125`, on the RC netlist of the layout at commit 4cf3ebc and with `--schematic`. The run times are single runs of `polesize deck` with `taskset` on one core each, two runs at a time.

```
taskset -c 6,7 signoff sim signoff/telescopic_ota.toml noise --at temp=-40,27,125
taskset -c 6,7 signoff sim signoff/telescopic_ota.toml noise --schematic --at temp=-40,27,125
```

| point | input_nv_rthz | input_1khz_nv_rthz | gain_1khz_db | schematic input_nv_rthz | run time (s) |
|---|---|---|---|---|---|
| tt −40 °C | 9.553 | 353.16 | 84.801 | 8.443 | 6.7 |
| tt 27 °C | 10.682 | 378.01 | 84.087 | 9.421 | 7.0 |
| tt 125 °C | 11.772 | 385.81 | 82.190 | 10.289 | 7.3 |
| ss −40 °C | 9.361 | 341.27 | 87.165 | 8.243 | 6.6 |
| ss 27 °C | 10.190 | 352.89 | 87.140 | 8.907 | 7.1 |
| ss 125 °C | 11.230 | 357.96 | 85.713 | 9.710 | 6.4 |
| ff −40 °C | 9.939 | 373.43 | 80.794 | 8.843 | 6.7 |
| ff 27 °C | 11.098 | 395.01 | 79.894 | 9.835 | 6.0 |
| ff 125 °C | 12.583 | 413.43 | 77.479 | 11.114 | 7.8 |

The stretch row `input_noise` (at most 10 nV/rtHz) is missed at the three points that `signoff` runs, 10.19 to 11.10 nV/rtHz, and of the nine points it is met only at −40 °C. On the schematic it is met at seven points and missed at tt and ff 125 °C.

The RC netlist adds 1.3 nV/rtHz at tt 27 °C. Its extraction puts about 2 to 4 kΩ of wiring between each input pin and the gates of its four fingers (`Rw0` to `Rw8` on `inn`, `Rw9` to `Rw15` on `inp`), and the thermal noise of these resistors is 4.85 nV/rtHz at the input. The devices give 5.38 nV/rtHz of thermal and 7.85 nV/rtHz of flicker noise, much as on the schematic. Where the extraction lumps a distributed gate resistance into one resistor it overstates its noise, so this share is an upper bound. Lower gate-wiring resistance (more gate contacts or shorter fingers) would reduce it.

```
build/venv/bin/python doc/benches/noise_check.py --include build/extracted/telescopic_ota.spice
```

| tt 27 °C, RC netlist | nV/rtHz |
|---|---|
| `input_nv_rthz` | 10.68 |
| thermal, wiring included | 7.25 |
| wiring | 4.85 |
| flicker | 7.85 |

### Cost

One run on one core took 6.0 to 7.8 s at the nine points, within the 15 s budget, and 6.1 s at tt 27 °C when run alone. About 5 s of it is reading the kit and the netlist.

```
taskset -c 6 build/venv/bin/python -m polesize deck benches/noise.spice --include build/extracted/telescopic_ota.spice --corner tt --temp 27 --folder build/studies/noise_tt27
```
