# Testbenches of the telescopic OTA

The benches run the cell `telescopic_ota` in the circuit that it serves, the first stage of the pipeline: a 50 MS/s flip-around 1.5-bit MDAC with Cs = Cf = 1 pF and a next-stage load of 0.5 pF per side. `signoff run` runs each bench at the nine PVT points of the specification on the extracted RC netlist. Every element of the benches other than the cell is a kit device (the switches, their boost capacitors, Cs, Cf and CL) or an ideal testbench element (supplies, clocks, the reference current, the residue hold, the servo and the loop-gain probe).

| bench | deck | figures |
|---|---|---|
| `ac` | `benches/ac.spice` | `gain_db`, `ugf_mhz`, `replica_error_mv` |
| `mdac` | `benches/mdac.spice`, with `benches/mdac_post.py` | `settle_ns`, `final_error_mv`, `cm_error_mv`, `cm_drift_mv`, `idd_ma`, `slew_v_per_us`, `booster_dip_mv`, `booster_recovery_ns`, `settle_numpy_ns`, `settle_gap_ns` |
| `loop` | `benches/loop.spice` | `pm_deg`, `crossover_mhz` |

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

The booster outputs show the cause, as the closed-loop step probe of `doc/layout.md` showed before. During the slew the input device on one side turns off, and the NMOS booster of that side pulls its cascode gate `gn2` from its settled 1.15 to 1.34 V down to 0.32 to 0.74 V, while `gn1` falls by only 0.16 to 0.18 V. `booster_dip_mv` is 593 to 830 mV. `gn2` returns and overshoots its level about 6 ns after the edge, and meanwhile the other side drives the output past its final value. The four booster outputs are back within 5 mV only 8.8 to 11.3 ns after the edge. The ring that follows is that of the booster loops. The plan gives them 33 to 38° of phase margin from loop-gain runs made at its third review, and the `booster` bench that would measure it here at every point is not built yet (step 7). The overshoot is largest at −40 °C and smallest at 125 °C, and the settling time is longest at ss 125 °C, where the slew is slowest and the booster recovery longest.

The switches are not the limit. At tt 27 °C the step with a 20 ps time step settles within 0.02 ns of the 50 ps run, the φ2 switches carry the gate 1.67 V above the level they pass, and the output reaches −0.465 V 0.15 ns after the edge, the level of charge sharing alone (second review, charge-sharing case). The limits of the design are therefore those of the booster step (step 7 of the plan): a keep-alive current that keeps the NMOS booster loop closed while its input device is off, and the booster placement. The stretch row `slew_rate` misses at ss. The supply current, and with it the tail current, is within 4 % of tt there, while the MIM capacitors of Cs, Cf and CL are 12 % larger at the high capacitor corner of ss, and the slew rate falls by 9 % (264.7 to 240.6 V/us at 27 °C).

### Common mode

The CMFB is started at its DC steady state, which leaves out the charge that its switches inject on C1 at every transfer. What remains converges by about 0.6 per period (two transfers, each keeping C2/(C1 + C2) = 0.8 of the error in the model of `doc/models.md`), so the reading after one regular period is not the settled one, and `cm_drift_mv` shows it. `doc/benches/mdac_studies.py periods` runs the same bench with more periods in front (`pre`), on the RC netlist at tt 27 °C:

| periods in front | cm_error_mv | cm_drift_mv | run time, one thread (s) |
|---|---|---|---|
| 0 | 24.66 | 3.50 | 24 |
| 2 | 29.66 | 0.96 | 40 |
| 6 | 31.90 | 0.17 | 73 |
| 12 | 32.30 | 0.02 | 97 |

Two more periods change `cm_error_mv` by 5.0 mV, so the bench's reading after its start is 7.6 mV below the settled error of 32.3 mV, and the settled error misses the 30 mV row at tt 27 °C. Finding R15 expected a change below 1 mV. The case is listed as `polesize:misses:mdac_cm_convergence`, and the row `cm_drift` stays pending with it. Running the bench long enough to settle would cost 70 s a run against its 30 s budget. On the schematic the settled error is 25.3 mV (12 periods in front), so the layout adds about 7 mV. The replica error of the `ac` bench is only 6 to 8 mV, so most of the settled error comes from switch injection and clock coupling in the CMFB, not from the replica.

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
