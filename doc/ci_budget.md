# CI budget

CI must end within 60 minutes on a machine with 2 cores. The figures below were measured on commit 71f0f94, with the `swing` bench's MDAC probe and MRPT at 5.5 um, on a machine with 8 cores of an AMD EPYC (as `lscpu` names it).

## Whole run

The run was started on a fresh clone with an empty HOME and held to two cores:

```
git clone <project> <folder>/c && cd <folder>/c
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

`.ci/run` calls `make check`, which runs the unit tests and then `make signoff`, the README's main command. Each step prints its wall time (`step time`), and `signoff run` gives the seconds of each of its checks in `build/signoff/telescopic_ota/report.json`.

| step | measured on 2 cores | plan's estimate |
|---|---|---|
| virtual environment and pip install, with NumPy, sympy and matplotlib | 21 s | 3 min |
| unit tests, 936 cases (the lookup against direct ngspice runs, the layout redraw with `signoff`'s lvs, the guard-ring check on altered and drawn layouts, the step probe and the `mdac` post script against NumPy, the `loop`, `noise`, `swing`, `mdac_mc` and `booster` benches on their hand cases, the loop and noise checks on the schematic, the second-review cases and the model checks among them) | 110 s | 2 min |
| layout | 1 s | |
| views written again: netlists, the tt 27 °C gm/ID table, its charts, the model charts and the layout picture | 20 s | 3 min, with tables, sizing, netlists and layout |
| guard-ring check | 0.5 s | |
| `signoff run`: rebuilt, thirteen views | 0 s | |
| `signoff run`: drc | 7 s | 6 min, for drc, lvs and extraction |
| `signoff run`: lvs | 3 s | |
| `signoff run`: pex | 7 s | |
| `signoff run`: lef | 0 s | |
| `signoff run`: spec, the `ac`, `mdac`, `loop`, `swing` and `booster` benches at nine PVT points each, `noise` at three and `mdac_mc` with 40 samples | 339 s | 10 min, for the binding and stretch rows, and 5 min for the 40 samples |
| `signoff run`: faults, two planted, the booster bias patch in its two entries and two entries without a patch yet | 145 s | 20 min, for eight entries |
| `signoff run` as a whole | 484 s | |
| `.ci/run` as a whole | 10 min 37 s | 54 min |

`make signoff` on a second fresh clone with an empty HOME, held to two other cores at the same time (`HOME=$(mktemp -d) taskset -c 2,3 make signoff`), took 8 min 31 s and ended SIGNOFF OPEN with exit status 0. At commit fe7c5b4, before the probe, the two runs took 14 min 38 s and 13 min 16 s; the machine's speed drifts by up to a factor of 2.4 (Risks, below), so the difference does not measure the probe. At step 6 (commit 8fe858a) the same command ended SIGNOFF FAIL, because its `rebuilt` entries named files that only `make rebuilt` wrote, and `make check` reached `signoff run` by its own recipe.

Without the `booster` bench and the booster bias patch the spec check took 378 s at commit b912b06 (8 min 52 s in all) and 427 s at commit 25e860a, and the faults check 10 and 17 s, so the bench costs roughly 90 to 140 s of the spec check and the patch about 190 s of the faults check. The patch runs the `mdac` bench at the nine points for each of its two entries, although the `settling` entry cannot catch anything while that row fails without the patch.

At step 6 (commit 8fe858a) the whole run took 9 min 31 s, with 426 s for `signoff run`. The `swing`, `noise` and `mdac_mc` benches of step 6 had added 248 s to the spec check (163 s at step 5), and 56 unit tests.

At step 5 (commit 24041e5) the whole run took 5 min 14 s, with 176 s for `signoff run`. At step 4 (commit f1a88b2) the whole run took 4 min 22 s, with 83 s for `signoff run`, and at step 3 (commit 1aeba02) 4 min 4 s.

Not run yet, so not measured: sizing, CACE and the ratio table, and the two booster quarter-width faults, which fail at once for want of their patch.

## Bench runs on one core

Each run of a bench has a budget on one core. The times below are single runs of `polesize deck BENCH --include build/extracted/telescopic_ota.spice --corner C --temp T` under `taskset -c N`, with other runs on the other cores, at the layout of commit 4cf3ebc. They include about 5 s of reading the kit and the netlist.

| bench | budget | measured | points |
|---|---|---|---|
| `ac` | 15 s | 13.8 and 14.1 s at tt 27 °C, at commit b912b06 | one, twice |
| `mdac` | 30 s | 22.9 s at tt 27 °C, 26.5 s at ss 125 °C, 27.5 s at tt −40 °C | three |
| `loop` | 15 s | 10.4 to 13.7 s, slowest ss 27 °C | nine |
| `swing` | 25 s | with its MDAC probe and MRPT at 5.5 um, `signoff`'s own deck under `ngspice -b`, three runs at a time on separate cores: 20.0 and 20.0 s at ss −40 °C, 18.0 and 20.4 s at tt −40 °C, 12.1 and 12.7 s at ss 125 °C. Before the probe, 17.9 to 23.4 s at ss −40 °C in five runs, 16.3 and 19.9 s at tt −40 °C, 25.7 s once with another run on the next core | three |
| `noise` | 15 s | 6.0 to 7.8 s, slowest ff 125 °C | nine |
| `mdac_mc` | 15 s | 13.6, 15.5 and 11.9 s at tt 27 °C, sample 2 | one, three times |
| `booster` | 15 s | 3.8 s at tt 27 °C (8 Newton iterations) and 28.7 s at ff −40 °C (4809), started from the schematic's operating point (`benches/booster.py` on signoff's header of each point, `doc/boosters.md`); before that start 4.6 to 11.3 s at the nine points | two |

The `mdac_mc` runs are reruns of `signoff`'s own deck with `ngspice -b` under `taskset` on an idle core, because `polesize deck` reads the kit through the whole `sky130.lib.spice` and took 20 to 28 s for an earlier form of the deck. An `mdac` run on the same core took 26.3 s right after them, against 22.9 s at step 5, and 15.0 to 17.2 s an hour earlier, so the speed of the machine drifts by up to a third. The count of work is steadier: an `mdac_mc` run takes 2321 Newton iterations at 657 time points (the probe and the run read together), an `mdac` run 4024 at 1551. One of the three runs exceeds the 15 s budget, which stands as `polesize:misses:mdac_mc_cost`.

An `mdac` run simulates 70 ns, so its transient costs about 0.25 s per simulated nanosecond on the RC netlist. Two more clock periods in front of the measured phase cost 16 s at tt 27 °C (40 s in all), which is why the bench reads its common mode one period after its start (`doc/benches.md`). The closed-loop step probe of the layout step costs 0.31 s per ns at its slowest point (`doc/layout.md`), and that miss stays listed as `polesize:misses:step_cost`, because the probe is still the layout's own measure.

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

At the 12 um unit width of step 4 the full build took 1 min 52 s on two cores (`taskset -c 2,3 make tables`, with other work on the machine).

CI sweeps only the tt 27 °C point again (`make rebuilt`), one process on one core.

## Operating point on the extracted netlist

At step 3 ngspice's own start failed on the first cut's extracted netlist at two to five of the nine points, and the `ac` bench was a command that first solved the netlist with its wire resistors shorted. On the present layout (commit 8587ca4) the shorted netlist failed too, at seven of nine points, while the same bench with 1 GΩ resistors in place of its 1 GH inductors converged at all nine points by dynamic gmin stepping. These runs were made once at step 4 (commit f1a88b2) with a command bench that is no longer in the tree, and they are not repeated here. The `ac` bench is therefore a plain deck again. A run whose operating point falls back to ngspice's transient start lands in a state without gain, where the measure of the unity-gain frequency fails and voids the run.

## Risks for the next steps

`doc/ci_budget/run_spread.py` runs the step probe and the `mdac` bench three times each, in turn on one core, at tt 27 °C on the RC netlist. On 2026-12-21, on the layout of commit b912b06 and an eight-core AMD EPYC machine, two passes gave 10.4 to 24.8 s for the step probe and 13.3 to 32.5 s for an `mdac` run, with the same count of Newton iterations in every run (1777 and 4026). The time of the same deck varies by a factor of up to 2.4 on this machine, so an `mdac` run can exceed its 30 s budget on a slow pass, and four fault entries rerun it at nine points. Its deck must keep the 50 ps maximum step and the short save list of the plan.

After MRPT went from 6 to 5.5 um, which changes a length and no finger count, `doc/ci_budget/run_spread.py` gave 10.1 to 12.4 s for the step probe (transient 3.40 to 3.64 s, 1777 iterations at 642 time points, as before) and 13.7 to 14.3 s for an `mdac` run (transient 7.99 to 8.61 s, 3961 iterations at 1551 time points), three runs each on one core. The step probe at tt 27 °C thus costs 0.11 to 0.12 s of transient per simulated nanosecond on this machine, against the layout budget of 0.3 and the 0.31 that `doc/layout.md` records for the same point on the machine of its runs.

The `swing` and `mdac_mc` runs sit close to their budgets, and each has overrun once (`polesize:misses:swing_cost`, `polesize:misses:mdac_mc_cost`). A resize that adds fingers on a supply net raises both by the growth of the RC netlist, so their counts of Newton iterations are worth recording with every resize. The 40 samples of `mdac_mc` are the largest single item of the spec check, about 40 runs of 11 to 15 s on two cores.
