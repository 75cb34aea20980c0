# Layout of the telescopic OTA

`layout/telescopic_ota.tcl` draws the block in Magic from the device list that `polesize netlist` writes (`layout/telescopic_ota_sizes.tcl`), so a change of fingers or length in `design/telescopic_ota/sizes.toml` is redrawn without a hand edit (`tests/test_layout.py` changes both and extracts the result). The block measures 77.3 x 194.5 um (15 031 um2). Every device type has one unit finger of 12 um, and the block has 160 fingers in all, against 383 fingers of 4 um in the first cut.

![floorplan](figures/layout_floorplan.png)

## Floorplan

Rows are stacked from the bottom. Each row is one device group in its own guard ring: a p+ ring for NMOS rows, and an n+ ring in the n-well for PMOS rows, each joined to its supply trunk by a metal1 spur. The MIM capacitors of the CMFB lie above the top row. The trunks of the ports and of every net that spans two bands run vertically on metal2 at the right edge, and each row stands against them, so the tracks from the devices to the trunks are as short as the widest row allows.

| row | type | devices, left to right | pattern | ends |
|---|---|---|---|---|
| 1 | nfet | MN | one unit of 18 fingers | ring only |
| 2 | nfet | MNI1, MNI2 | MNI1 (2), MNI2 (4), MNI1 (2) | dummies |
| 3 | nfet | MBN1S, MNC1, MNC2, MBN2S | MBN1S, MNC1 (2), MNC2 (4), MNC1 (2), MBN2S | dummies |
| 4 | pfet | MBP1S, MPC1, MPC2, MBP2S | MBP1S, MPC1 (4), MPC2 (8), MPC1 (4), MBP2S | dummies |
| 5 | pfet | MP1, MP2 | MP1 (4), MP2 (8), MP1 (4) | dummies |
| 6 | nfet | booster pairs, tails and PMOS-booster loads, bias mirrors, MRNS | side by side, side 2 mirrored | ring only |
| 7 | pfet | booster tails, pairs and NMOS-booster loads, MB2, MRN, MRPS, MRPT, replica MPR and MPCR | side by side, side 2 mirrored | ring only |
| 8 | nfet | NMOS halves of the 16 CMFB transmission gates | pairs of sides | ring only |
| 9 | pfet | PMOS halves of the 16 CMFB transmission gates | pairs of sides | ring only |

The sensing devices of the boosters sit at the ends of the cascode rows because their sources are the cascode sources (`xn1`, `xn2`, `xp1`, `xp2`), the nodes whose capacitance costs the most settling time (see below). The outputs join rows 3 and 4, which are adjacent.

## Devices

Each unit in the table is one multi-finger device drawn by the kit's generator (`sky130_fd_pr__nfet_01v8` or `pfet_01v8`, w = 12 um, nf = fingers of the unit), so the fingers of a unit share their source and drain diffusion. A unit with an even finger count has sources at both ends, which keeps the drains, and so the outputs and the cascode sources, on inner columns that two fingers share. Every column carries a via to metal2 at its top, and the gates are contacted below the diffusion and joined on metal1. At L = 0.15 and 0.25 um the generator places the gate contacts on alternate ends, so a poly bar below the diffusion joins the fingers whose contact is on top, and those upper pads are grown to the least metal1 area.

Two devices of equal and even finger count are placed as A (n/2), B (n), A (n/2), the second A unit mirrored. Both devices then have the same centroid along the row, and in the same row they share it across the row as well, so a linear gradient in either direction cancels. This holds for the input pair, both cascode pairs and the PMOS loads. The rows with matched devices carry a dummy finger at each end whose gate, source and drain are tied to the ring, which LVS drops as a shorted device. The other rows carry none, because each dummy adds a device and four supply terminals to the simulated netlist.

## Parasitics

`polesize parasitics build/extracted/telescopic_ota.spice` reads `signoff`'s RC netlist (written by `signoff extract signoff/telescopic_ota.toml`) and lists every net's wiring capacitance, to ground and to each other net. The first cut's figures come from the same command on the extraction of commit ae68319. Junction capacitance is not in this table; the drain and source area on the outputs fell from 48.7 to 34.8 um2 per side.

| net | first cut (fF) | this layout (fF) | largest couplings now (fF) |
|---|---|---|---|
| `outp` | 223.3 | 126.6 | `xp2` 18.9, `vdd` 17.8, `cmfb` 16.3 |
| `outn` | 202.5 | 122.6 | `vdd` 18.5, `cmfb` 18.0, `xp1` 17.5 |
| `cmfb` | 174.3 | 125.6 | `outn` 18.0, `outp` 16.3, `vdd` 15.3 |
| `tail` | 192.5 | 87.7 | `xn1` 11.9, `xn2` 8.9, `ibias` 8.2 |
| `xp1` | 140.9 | 62.0 | `vdd` 18.4, `outn` 17.5, `xp2` 10.5 |
| `xp2` | 147.7 | 62.4 | `outp` 18.9, `vdd` 15.5, `xp1` 10.5 |
| `xn1` | 61.8 | 40.0 | `tail` 11.9, `outn` 8.8, `xn2` 8.7 |
| `xn2` | 70.8 | 38.3 | `outp` 9.4, `tail` 8.9, `xn1` 8.7 |
| `gn1` | 62.6 | 58.4 | `gn2` 20.2, `dn1` 11.7, `vdd` 10.7 |
| `gp1` | 86.9 | 60.7 | `dn1` 8.8, `dp1` 8.1, `gp2` 6.9 |

`cmfb` couples 16.3 fF to `outp` and 18.0 fF to `outn` (19.8 and 14.4 fF in the first cut). The outputs reach their trunks at the right edge on tracks of different length, so neither the output routes nor the coupling of `cmfb` to them is mirror-symmetric. The difference is listed as a miss (`polesize:misses:layout_cmfb_coupling`).

| figure | first cut | this layout |
|---|---|---|
| device instances in the RC netlist (`grep -c "^X"`) | 403 | 174 |
| device terminals on `vss` / `vdd` | 278 / 347 | 120 / 147 |
| resistor pieces of `vss` / `vdd` | 651 / 551 | 213 / 220 |
| wiring resistors | 35 086 | 7 609 |

## Closed-loop step

`doc/layout/step.spice` is the step probe of the plan: Cs = Cf = 1 pF and CL = 0.5 pF per side, ideal, with no switches, and the CMFB clocks held with one C1 set on the outputs. Its 1 GΩ feedback paths set the DC levels and start the outputs at −0.5 V differential, and at 1 ns both driven plates move by 0.5 V, so the output steps to +0.5 V. It prints `settle_ns`, the time from the step to the last instant at which the differential output is more than 1 mV from its value at 31 ns, and `overshoot_mv`, the peak above that value. The maximum time step is 50 ps, as in the `mdac` bench. The DC paths are resistors and not 1 GH inductors, because KLU stops at the first time step with the inductors in this loop. `tests/test_waveform.py` recomputes both figures from the deck's raw file in NumPy (`polesize.waveform`) and holds them within 0.1 ns and 1 mV of `.meas`.

```
make step CORNER=ss TEMP=125 CORE=0   # extracts, then runs the deck on one core
build/venv/bin/python -m polesize step --include netlist/telescopic_ota.spice --corner tt --temp 27
```

`polesize step` prints one line, such as `tt 27 C: settle_ns 7.94 ns against the settling limit of 8 ns (within), overshoot_mv 68.3 mV` for the schematic. The limit is read from the specification's settling row. `polesize deck doc/layout/step.spice` prints every figure of the deck instead.

On the schematic the step settles in 7.94 ns at tt 27 °C. On the RC netlist the first cut and this layout give, with the same deck (the first cut at its own bias of 10 uA):

| point | first cut, settle (ns) | overshoot (mV) | this layout, settle (ns) | overshoot (mV) |
|---|---|---|---|---|
| tt −40 °C | 13.74 | 301 | 12.24 | 250 |
| tt 27 °C | 13.90 | 223 | 12.26 | 199 |
| tt 125 °C | 13.89 | 66 | 10.28 | 133 |
| ss −40 °C | 13.64 | 299 | 12.48 | 253 |
| ss 27 °C | 13.70 | 232 | 12.53 | 212 |
| ss 125 °C | 16.12 | 96 | 12.72 | 146 |
| ff −40 °C | 13.84 | 294 | 11.92 | 249 |
| ff 27 °C | 13.98 | 202 | 11.81 | 188 |
| ff 125 °C | 13.73 | 32 | 10.15 | 111 |

## Where the settling time goes

`doc/layout/node_groups.py` runs the step on the schematic and on the extraction with the wires shorted and only one group's capacitance kept (its wiring capacitors, and the junction area of the fingers on its nets), at tt 27 °C and ff 125 °C. `polesize node-groups` writes the group netlists. The first cut's table is `doc/layout/node_groups_first_cut.txt`, this layout's `doc/layout/node_groups.txt`.

| group | nets | first cut, tt 27 / ff 125 (ns over none) | this layout, tt 27 / ff 125 (ns over none) |
|---|---|---|---|
| outputs | `outp`, `outn` | +0.86 / +1.21 | +0.51 / +0.85 |
| cascode sources | `xn1`, `xn2`, `xp1`, `xp2` | +5.14 / +4.90 | +0.30 / −0.20 |
| tail | `tail` | +0.13 / −0.08 | +0.07 / −0.12 |
| `cmfb` | `cmfb` | +0.06 / +0.08 | +0.05 / +0.15 |
| booster nodes | `gn`, `gp`, `dn`, `dp`, `tn`, `tp`, `mn`, `mp` of both sides | +4.91 / +4.92 | +1.56 / +2.26 |
| all, wires shorted | every net | +6.14 / +6.58 | +2.27 / +2.90 |
| all, wires as resistors | the full RC netlist | +6.37 / +6.84 | +4.32 / +3.20 |

"None" keeps no parasitics and settles exactly as the schematic does (7.53 / 6.89 ns for the first cut at its 10 uA bias, 7.94 / 6.96 ns for this layout), so one device per finger and the dummies cost nothing by themselves.

The first cut lost most of its time on the cascode sources and the booster nodes, which set the doublet of the gain-boosting loop, and the output load explained about a fifth, as the second review found (R16). On this layout the cascode sources cost almost nothing, because the sensing devices sit beside the cascodes and the sources of MNC and MPC are shared inner columns. The booster nodes still cost 1.6 to 2.3 ns, and the coupling between the two sides of each booster output (`gn1` to `gn2` 20.2 fF) is the largest among them. The groups do not add up, because the last crossing of a 1 mV band moves by whole cycles of the ringing.

`doc/layout/wire_resistance.py` runs the same step with the wire resistors of some nets shorted and every capacitor and junction kept, and writes `doc/layout/wire_resistance.txt` in about 2 minutes on one core. The wire resistance adds 2.1 ns at tt 27 °C on this layout (12.26 ns against 10.21 ns with every wire shorted) and 0.3 ns at ff 125 °C. Shorting the wires of one group of nets and keeping the rest saves 0.37 ns on the supplies, 0.26 ns on the booster nodes, 0.21 ns on the main branch and 0.06 ns on the sensing nodes `dn` and `dp`, and nothing on the bias and CMFB nets. Kept alone, the wires of the booster nodes add 1.45 ns to the shorted netlist and those of the sensing nodes 1.21 ns, while those of the supplies add 0.40 ns and the other groups change it by 0.1 ns or less. Shorting every net but `vdd` and `vss` gives 10.61 ns. The step still rings by 110 to 250 mV, so the settling time is a matter of the booster placement and the phase margin of the sizing step, with the capacitance of each node group as its input (R16).

## Cost of a transient run

The cost is the `Transient analysis time` that ngspice reports for the 31 ns step, on one core with nothing else running, over the simulated time.

| point | runs (s) | median (s per ns) |
|---|---|---|
| tt −40 °C | 9.64, 7.27, 7.76 | 0.25 |
| tt 27 °C | 11.78, 8.01, 9.48 | 0.31 |
| tt 125 °C | 8.99, 7.48, 9.08 | 0.29 |
| ss −40 °C | 7.92, 9.17 | 0.28 |
| ss 27 °C | 7.94, 7.56 | 0.25 |
| ss 125 °C | 7.39, 6.59 | 0.23 |
| ff −40 °C | 7.93, 7.32 | 0.25 |
| ff 27 °C | 8.69, 7.74 | 0.27 |
| ff 125 °C | 7.46, 7.56 | 0.24 |

The runs were made one at a time on core 0 of an eight-core Intel Xeon at 2.0 GHz, in two or three passes over the nine points, and the same run varied by up to half between passes. `make step CORNER=tt TEMP=27` runs one of them. Each took 1 718 to 1 814 Newton iterations at 641 time points. The slowest point, tt 27 °C, costs 0.31 s per ns as the median of its three runs and 0.38 s per ns at worst, against the budget of 0.3 s per ns, so the budget is not met and stands as `polesize:misses:step_cost`. The first cut took 40.2 s at ss 125 °C (1.30 s per ns) and the schematic 0.43 s (0.014 s per ns).

In ngspice's own breakdown of one run at tt 27 °C, 46 % of the time went to evaluating the 174 devices and 40 % to factoring the matrix, whose cost is set by the dense resistor blocks of `vss` and `vdd`. Both fell with the wider unit finger, which divided the device count and the supply terminals by about 2.3, and with the shared diffusion. A dummy at each end of every row would add 10 devices and about 40 supply terminals, which is why only the matched rows have them.

## Operating point

With its DC paths through 1 GH inductors, as the first cut had it, the `ac` bench's own operating point on this layout's RC netlist (`polesize deck benches/ac.spice --include build/extracted/telescopic_ota.spice`) converged only at ff −40 °C and ff 27 °C. At the other seven points ngspice fell back to its transient start, which ends in a state without gain, or ran past 300 s. With 1 GΩ resistors in their place it converged at all nine points by dynamic gmin stepping, in 10 to 13 s a run, and on the schematic the gain moved by 0.04 dB. The bench is now a plain deck (`benches/ac.spice`), which `signoff` runs itself, and the command bench that started the extracted netlist from its shorted-wire solution is gone. On this layout it measures 77.5 to 87.2 dB of DC gain and a replica error of 6.1 to 8.4 mV over the nine points.

## Checks

| check | command | in `make check` |
|---|---|---|
| guard rings | `$PYTHON_EXE layout/check_guard_ring.py build/gds/telescopic_ota.gds` (`make rings`) | yes |
| redraw after a change of fingers and length, matched by `signoff run --only lvs` | `tests/test_layout.py` | yes |
| DRC, LVS, extraction, LEF | `signoff run signoff/telescopic_ota.toml` | yes |
| floorplan picture | `$PYTHON_EXE layout/floorplan.py build/gds/telescopic_ota.gds --out doc/figures`, compared by `rebuilt` | yes |

The guard-ring check takes every merged diffusion region that holds a gate as a device group, and requires the innermost tap ring whose hole contains it to be closed, contacted and of the right type: p+ tap outside the n-well for NMOS, n+ tap in the same n-well for PMOS. Its tests remove a ring, cut a gap in one, swap its implant, remove its contacts, split the n-well, and give it a missing or unreadable file, and each of these fails. A drawn pair of nested rings checks that the innermost ring counts: a group in a ring of the wrong type inside a correct one fails, and a group in a correct ring inside one of the wrong type passes, for NMOS and PMOS.
