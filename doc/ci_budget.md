# CI budget

CI must end within 60 minutes on a machine with 2 cores. The figures below were measured on commit 1aeba02, at step 3 of the order of work, on a machine with 8 cores of an Intel Xeon at 2.0 GHz.

## Whole run

The run was started on a fresh clone with an empty HOME and held to two cores:

```
git clone <project> /tmp/ci/c && cd /tmp/ci/c
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

`make check` prints the wall time of each step (`step time`), and `signoff run` gives the seconds of each of its checks in `build/signoff/telescopic_ota/report.json`.

| step | measured on 2 cores | plan's estimate |
|---|---|---|
| virtual environment and pip install, with NumPy, sympy and matplotlib | 40 s | 3 min |
| unit tests, 432 cases (the lookup against direct ngspice runs, the layout redraw, the second-review cases and the model checks with their two behavioural testbenches among them) | 59 s | 2 min |
| views written again: netlists, the tt 27 °C gm/ID table, its charts and the model charts | 26 s | 3 min, with tables, sizing, netlists and layout |
| layout | 2 s | |
| `signoff run`: rebuilt, eleven views | 1 s | |
| `signoff run`: drc | 16 s | 6 min, for drc, lvs and extraction |
| `signoff run`: lvs | 7 s | |
| `signoff run`: pex | 18 s | |
| `signoff run`: lef | 1 s | |
| `signoff run`: spec, the `ac` bench at nine PVT points | 96 s | 9 min, for every bench |
| `signoff run`: faults, two planted and four without a patch yet | 21 s | 20 min, for eight entries |
| `signoff run` as a whole | 118 s | |
| `.ci/run` as a whole | 4 min 4 s | 53 min |

The models added about 7 s to the unit tests: the sympy derivations run once per test process, and each of the four behavioural ngspice runs (two of the settling testbench, two of the CMFB testbench) takes under 0.5 s. Drawing the two model charts takes about 4 s. At step 2 (commit f3381b8) the whole run took 3 min 53 s, and at step 1 (commit 1e91798) 3 min 45 s. Neither the bench, the sizes nor the layout have changed since step 1.

Not run yet, so not measured: sizing, CACE and the ratio table, mismatch, and the benches other than `ac`.

## gm/ID tables

A full build sweeps nine corner and temperature points, each one ngspice process on one core. It was timed on commit b0645e6 on the same machine, with nothing else running, by

```
taskset -c CORES build/venv/bin/python -m polesize gmid specs/first_stage.toml \
    --sizes design/telescopic_ota/sizes.toml --out /tmp/bench/out --work /tmp/bench/work
```

| cores | wall time | goal |
|---|---|---|
| 1 (`taskset -c 0`) | 171 s | under 5 minutes |
| 2 (`taskset -c 0,1`) | 104 s | |
| 8 (`taskset -c 0-7`) | 52 s | |

One point takes about 19 s on one core: about 5 s to read the kit's library, a few seconds for the DC sweeps of twenty devices, and the rest for the 324 ac runs that measure the overlap capacitance. Eight cores give no more than two rounds of points. Every table of the three runs was byte for byte equal to the committed one.

CI sweeps only the tt 27 °C point again (`make rebuilt`), one process on one core.

## Operating point on the extracted netlist

ngspice's own start (Newton, then gmin and source stepping) failed on the extracted netlist at two to five of the nine points, depending on the bench form and options tried, and then landed in states with a gain below 0 dB. The supply meshes are sound: every bulk terminal lies 55 to 128 Ω from its supply pin, and their reduced conductance matrices have a condition number near 1e5. With only the `vss` and `vdd` resistors shorted, the eight points tried all converged, and with every wire resistor shorted, the four points tried converged. The `ac` bench is therefore run by `polesize bench`. It first solves the netlist with its wire resistors shorted, which took true gmin stepping at every point, and then starts the full netlist from those node voltages as nodesets. In the CI run above the full netlist converged by direct Newton at all nine points, and every figure comes from it. A run in which source stepping fails, or ngspice falls back to its transient start, fails.

## Risks for the next steps

The transient benches (`mdac`, `mdac_mc`) will meet the same network. At 32 ms per iteration, a 240 ns run at 50 ps steps with three iterations a step would take about 8 minutes against its 30 s budget. This is an estimate from the operating-point timing, not a measurement. The extracted network must be made smaller before step 5, for example by fewer bulk terminals on the substrate, or the budget will not hold.
