# polesize-ota

polesize-ota sizes the residue amplifier of a 1.5-bit pipeline ADC stage on SKY130 1.8 V devices, with the power-reduction models of the thesis Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters (chapters 3 and 4). Every block it sizes is drawn in Magic and proven in ngspice, Magic, netgen and `signoff`. The first block is a gain-boosted telescopic OTA with a switched-capacitor CMFB, for a 50 MS/s MDAC stage, signed off at tt, ss and ff from −40 to 125 °C. It is specified at a supply of 1.8 V only, because at a supply 10 % low its output swing and its gain at the ends of the residue range collapse.

At this stage the OTA's sizes come from the first-cut calculation of `doc/first_cut.md`. The tool writes its netlist and the device list that the layout script reads, the layout places the matched pairs common-centroid with a guard ring around every device group (`doc/layout.md`), and `signoff` judges the layout and seven testbenches on the extracted netlist (`doc/benches.md`). At the nine PVT points it runs the open-loop `ac` bench, the `mdac` bench, which runs the OTA in the 50 MS/s flip-around MDAC with clock-boosted kit switches and recomputes its settling time in NumPy, the `loop` bench, which measures the loop gain of the amplify phase with a loop-gain probe, the `swing` bench, which measures the gain at 21 output levels about the output common mode that the cell holds in the MDAC, and the `booster` bench, which breaks the four booster loops inside the cell and measures their loop gain beside that of the main loop (`doc/boosters.md`). The `noise` bench gives the input-referred noise at 10 MHz, and the `mdac_mc` bench runs a short MDAC sequence at tt 27 °C with the 40 mismatch samples of the specification. The tool also reads the stage specification with its locked limits, builds gm/ID tables of both device types from the kit's own models at every corner and temperature of the specification (`doc/gmid_tables.md`), and holds the thesis's models of the stage and the OTA, each derived again and checked against a hand calculation or a behavioural ngspice run (`doc/models.md`).

## Set-up

The project needs a machine with Python 3.11, ngspice 45, Magic 8.3, netgen, KLayout with a Python that imports its `klayout` module named by `$PYTHON_EXE`, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command on the PATH. A target that needs the PDK or KLayout stops with one line naming `PDK_ROOT` or `PYTHON_EXE` when the variable is unset or wrong.

Two commands serve on a fresh machine. Each creates the virtual environment under `build/venv` on first use.

| command | what it does |
|---|---|
| `make signoff` | reads and checks the default stage specification `specs/first_stage.toml`, writes the generated views again under `build/rebuilt`, draws the layout from the committed views, checks its guard rings, runs `signoff run signoff/telescopic_ota.toml` and prints `signoff/pending` |
| `make check` | runs the unit tests and then `make signoff` |

CI runs `.ci/run`, which installs the Debian packages that are missing and then runs `make check`.

## Results

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, with its reason, so `make signoff` exits 0 while the design is not finished. `SIGNOFF FAIL` names an item that failed and is not listed, and exits 1.

Each run writes its results to `build/signoff/telescopic_ota/`. The table of every bench figure at every corner, temperature and sample, beside its limit, is `spec/table.md`, and `report.json` holds the verdict, the figures and every check with its items. The logs of each tool lie beside them.

The `lock` check compares the locked files of the specification with the locked copy kept beside the project (`../shared/lock`). In a clone without that folder it prints `N/A lock`, which means that the comparison had nothing to compare and judged nothing, and the verdict does not count it against the run.

Other targets serve while designing.

| command | what it does |
|---|---|
| `make netlist` | writes the netlist and the layout's device list from the sizes |
| `make tables` | sweeps the gm/ID tables of every corner and temperature into `data/gmid`, one ngspice process per core |
| `make plots` | draws the gm/ID charts of tt 27 °C, the model charts (INL against DC gain, settling time against tail current) and the layout picture into `doc/figures` |
| `make rings` | checks that every device group of the layout lies in a closed, contacted guard ring of its type (KLayout, through `$PYTHON_EXE`) |
| `make mc SAMPLES=200` | runs the `mdac_mc` bench with that many mismatch samples over every core, writes the spread of `cm_error_mv` and `offset_mv` with their histograms into `build/mc`, and ends with `signoff`'s status |
| `make step CORNER=ss TEMP=125 CORE=3` | extracts the layout and runs the closed-loop step probe on `signoff`'s RC netlist on one core (core 0 unless `CORE` names another), then prints `settle_ns` beside the 8 ns settling limit, and `overshoot_mv` |
| `make spec` | prints the stage and the limit rows of `specs/first_stage.toml` as read, or the field at fault |

## Files

| path | content |
|---|---|
| `specs/first_stage.toml` | stage specification: bits after the stage, sample rate, reference, capacitors, load, supply and the corner set, with the path of the locked limits file |
| `design/telescopic_ota/sizes.toml` | device sizes, the one description of the circuit that is edited directly |
| `netlist/telescopic_ota.spice` | schematic netlist, written by `polesize netlist` |
| `layout/telescopic_ota_sizes.tcl` | device list for the layout, written by `polesize netlist` |
| `layout/telescopic_ota.tcl` | Magic script that draws the block into `build/gds` and `build/lef` |
| `layout/check_guard_ring.py`, `layout/floorplan.py` | KLayout scripts: the guard-ring check and the layout picture |
| `data/gmid/` | gm/ID tables, one compressed NumPy file per corner and temperature, written by `make tables` |
| `benches/` | ngspice testbenches that `signoff` runs, the NumPy post script of `mdac`, and the script of the `booster` command bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `polesize/models/` | the thesis's models, each derived in sympy and evaluated in NumPy |
| `doc/` | first-cut hand calculation, gm/ID tables, models, layout, testbenches, boosters, CI budget, design review |
| `doc/layout/` | the closed-loop step probe, the node-group study of the extracted capacitance and the wire-resistance runs |
| `doc/boosters/` | the booster loop and recovery models held against the benches at tt 27 °C |
| `doc/models/` | behavioural ngspice decks that check the settling and CMFB models, and the script that prints the model figures no test prints |
| `doc/gmid_tables/` | the wider lookup probe of the gm/ID tables and the table figures that `doc/gmid_tables.md` quotes |
| `doc/ci_budget/` | the spread of run times of the same deck on one core |
| `doc/benches/` | the runs behind `doc/benches.md`: longer starts, held and free residue, time step, the chart of the measured phase, the second simulation of the loop gain, the convergence runs of `mdac_mc`, the hand checks of `swing` and `noise`, the headroom study behind the length of MRPT, the common mode of the `mdac` bench through its first periods, and the node study of the booster loops |
| `doc/figures/` | gm/ID and model charts and the layout picture, each with a note that names its source, written by `make plots` |
| `tests/` | unit tests, their case files and fault patches |

The stage specification is the project's own file, and its reader checks every field. From the locked limits file it takes only what the project uses: the kit, the name, process, res, cap, vdd and temperature of each corner, and the name, figure, bounds, unit and temperatures of each row. The format of that file is `signoff validate`'s to check, so the reader refuses no key or value that `signoff` accepts, and fails only on a field it needs that is missing or unreadable, or on a corner or temperature that differs from the stage specification.

After an edit of the sizes, `make netlist` rewrites both generated views, which are committed. After a change of the unit finger width, the corner set or the kit, `make tables` and `make plots` write the tables and charts again. `signoff`'s rebuilt check fails when a committed view, the tt 27 °C table or a chart differs from the one written again from its source.
