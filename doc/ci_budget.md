# CI budget

CI must end within 60 minutes on a machine with 2 cores. The figures below were measured on commit 1e91798, at step 1 of the order of work, on a machine with 8 cores of an Intel Xeon at 2.0 GHz.

## Whole run

The run was started on a fresh clone with an empty HOME and held to two cores:

```
git clone <project> /tmp/ci2 && cd /tmp/ci2
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

`make check` prints the wall time of each step (`step time`), and `signoff run` gives the seconds of each of its checks in `build/signoff/telescopic_ota/report.json`.

| step | measured on 2 cores | plan's estimate |
|---|---|---|
| virtual environment and pip install | 20 s | 3 min |
| unit tests, 47 cases (the layout redraw and the second-review cases among them) | 36 s | 2 min |
| layout | 4 s | 3 min, with tables, sizing and netlists |
| `signoff run`: drc | 21 s | 6 min, for drc, lvs and extraction |
| `signoff run`: lvs | 8 s | |
| `signoff run`: pex | 25 s | |
| `signoff run`: lef | 2 s | |
| `signoff run`: spec, the `ac` bench at nine PVT points | 137 s | 9 min, for every bench |
| `signoff run`: faults, two planted and four without a patch yet | 27 s | 20 min, for seven entries |
| `signoff run` as a whole | 165 s | |
| `.ci/run` as a whole | 3 min 45 s | 53 min |

The same run without `taskset`, on all eight cores, took 2 min 30 s, of which `signoff run` took 98 s (spec 70 s, faults 27 s, pex 22 s, drc 15 s, lvs 7 s).

Not run yet, so not measured: sizing, CACE and the ratio table, mismatch, and the benches other than `ac`. The gm/ID tables are timed below.

## Runs of a bench on one core

The plan gives each run a budget on one core (design review R6 and R13). A run of `ac` was timed on one free core with the files of a `signoff run` and its start-up file:

```
d=build/signoff/telescopic_ota/spec/ac/tt_temp_27
SPICE_USERINIT_DIR=build/signoff/telescopic_ota/spice SIGNOFF_HEADER=$d/header.spice \
SIGNOFF_NETLIST=$d/cells.spice SIGNOFF_DIR=/tmp/bench taskset -c 5 \
python3 -m polesize bench benches/ac.spice --cell telescopic_ota
```

| bench | point | measured | budget |
|---|---|---|---|
| `ac` | tt 27 °C | 23.8 s | 15 s |
| `ac` | ss −40 °C | 23.6 s | 15 s |
| `ac` | ff 125 °C | 21.8 s | 15 s |

The `ac` bench is over its budget by about 60 %. At tt 27 °C the operating point of the netlist with its wires shorted takes 4.1 s, and the bench on the full netlist 14.1 s, of which about 8 s is ngspice reading and expanding the netlist. The extracted netlist holds 35086 resistors. Of these, 27120 form one mesh between the 159 nfet bulk terminals on `vss`, because signoff's extraction replaces each star of inner nodes by the exact mesh between the kept nodes. On this network the factorisation costs about 32 ms per Newton iteration with KLU and 200 ms with the default solver.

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
