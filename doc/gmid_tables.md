# gm/ID tables

The sizing step reads device figures from gm/ID tables that the tool sweeps from the kit's own models. Each table holds `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` as one finger of the unit width that the layout draws, so the narrow-width shift of V_GS between the table and the drawn devices is zero (design review R3). The unit widths come from the `[unit]` table of `design/telescopic_ota/sizes.toml`, 12 um for both types at present. A change of unit width asks for `make tables` again.

`make tables` runs `polesize gmid specs/first_stage.toml --sizes design/telescopic_ota/sizes.toml`. It starts one ngspice process for each corner and temperature of the specification, each single-threaded in its own folder under `build/gmid/runs`, as many at once as the cores allowed to the process, and writes one file per point to `data/gmid/CORNER_TEMP.npz` (for example `ss_-40.npz`). The models are `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at the corner's process section. The res and cap settings of a corner do not reach the transistor models, so the tables do not depend on them.

## Axes

| axis | points |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2, 4, 6 and 8 um |
| V_SB | 0 to 0.8 V in steps of 0.2 V |
| V_DS | 0.05 to 0.6 V in steps of 50 mV, then 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6 and 1.8 V |
| V_GS | 0.2 to 1.8 V in steps of 25 mV |

The lengths are every bin edge of the kit's model at the unit width (0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um), and 0.35 and 6 um, which the first cut uses or lies near. For the pfet every voltage is a magnitude (V_SG, V_SD, V_BS), and so are its current and threshold.

## Contents

Each quantity is an array of shape (L, V_SB, V_DS, V_GS) in float32, for one finger.

| key | unit | meaning |
|---|---|---|
| `KIND_id` | A | drain current |
| `KIND_gm`, `KIND_gds`, `KIND_gmb` | S | transconductance, output conductance, body transconductance |
| `KIND_vth` | V | the model's threshold at the bias |
| `KIND_cgg` | F | gate capacitance to every other terminal |
| `KIND_cgd` | F | gate-drain capacitance, −∂Q_G/∂V_D |
| `KIND_cdd` | F | drain capacitance to every other terminal |
| `KIND_width_um` | um | finger width |
| `l_um`, `vsb`, `vds`, `vgs` | um, V | axes |
| `format`, `kit`, `library`, `corner`, `temp`, `made_by`, `simulator` | | labels, with the command that made the table and ngspice's version |

The model's own capacitances are the intrinsic part only. The rest (overlap, which the pfet model makes bias-dependent through `cgdl` and `cgsl`, and the gate-edge junction) is measured by ac runs at 1 MHz at 162 points of the table (V_GS every 0.2 V, V_DS of 0.05, 0.2, 0.4, 0.8, 1.2 and 1.8 V, V_SB of 0, 0.4 and 0.8 V), and spread linearly over the points between. The area and perimeter junctions of the drawn drain and source are not in the table, because the layout decides them. Note that `cgd` can be negative: the short pfet in saturation at a high V_SD has a gate charge that rises with V_SD by more than its small overlap (−0.37 fF for one 0.15 um finger at ff 27 °C, V_SG = 1.0 V and V_SD = 1.8 V, a point of the ac run of `make tables` itself, as `doc/gmid_tables/table_figures.py` reads it from the table).

The file is written with fixed zip dates, so the same sweep gives the same bytes. `signoff`'s rebuilt check compares the committed `tt_27.npz` with one swept again in CI.

## Lookup

`polesize.gmid.load(corner, temp)` reads a table whole and refuses a missing, truncated or garbled file, a file without one of the keys above, NaN or infinite values, a current, gm, gds, gmb, C_gg or C_dd that is not positive, another kit or another corner and temperature than asked for. Each device type then gives:

| call | returns |
|---|---|
| `at_vgs(vgs, l_um, vds, vsb)` | the figures at one bias |
| `at_gm_id(gm_id, l_um, vds, vsb)` | the figures at the V_GS that gives this gm/ID |
| `gm_id_span(l_um, vds, vsb)` | the least and greatest gm/ID at one length, V_DS and V_SB |
| `sweep(l_um, vds, vsb)` | the figures at every V_GS point, as arrays |

Each point gives current density, gm, gds, gmb and the three capacitances per um of width, gm/gds, f_T = gm/(2π·C_gg), the headroom 2/(gm/ID), which is V_DSAT in square-law strong inversion, and V_th. A value outside an axis fails with the axis and its span, for example `L = 0.1499 um is outside the table, which spans 0.15 to 8 um`. Nothing is extrapolated.

L must be one of the table lengths. A length between them fails with the list of lengths, because the threshold rolls off with L and the current at equal V_GS follows it exponentially. Blends between lengths were tried, at equal V_GS, at equal V_GS − V_th and at equal gm/ID. Against direct runs of the 4 um finger of the first tables at eight lengths between the table's, the best of them missed the current at the 95th percentile by 1.2 to 12 % in a lookup by gm/ID and by 1.8 to 29 % in a lookup by V_GS, and V_GS by up to 15 mV at 0.2 um. That comparison was run once on the 4 um tables, which the 12 um tables replaced, and neither the blends nor the direct runs were kept, so these figures cannot be made again from the repository. A length that the sizing needs is added to the table instead.

Along V_GS and V_SB the interpolation is a four-point Lagrange cubic, whose stencil moves inward at the ends of an axis. Along V_DS it is a cubic Hermite curve with Fritsch-Carlson slopes, which passes through every point without overshoot, because the figures bend sharply where V_DS passes V_DSAT. A Lagrange cubic there gave a negative gds at some biases and missed C_gd by up to 28 %. The current is interpolated as ln I_D, gds and gmb as ln(g/I_D), C_gg and C_dd as their logarithms, and gm as gm/I_D, which follows the exponential of weak inversion and keeps positive figures positive. A lookup by gm/ID finds the segment of the curve that holds the target and refines V_GS on the interpolated curve.

The pfet model has a bump in gm/ID in moderate inversion (see `doc/figures/gmid_pfet_tt_27.png`). At tt 27 °C and V_SD = 0.4 V it lies between 14.3 and 15.9 1/V at L = 0.15 and 0.18 um and between 17.3 and 17.5 1/V from L = 4 um up, as `doc/gmid_tables/table_figures.py` lists it. One gm/ID can then belong to up to three V_GS. `at_gm_id` returns the highest of them, the most strongly inverted. Close to the top of a bump the answer jumps to the weak-inversion side, and a target within a few thousandths of the peak may land on the other side than in a direct run. A sizing step that wants the weak-inversion side must ask by V_GS.

## Accuracy

`tests/test_gmid.py` compares a lookup by gm/ID with a direct ngspice run of one finger at each of the nine corner and temperature points, for the nfet at L = 0.15 um, V_DS = 0.27 V, V_SB = 0.3 V, gm/ID = 15, and the pfet at L = 0.5 um, V_DS = 0.33 V, V_SB = 0.1 V, gm/ID = 10. The direct run sweeps V_GS in 1 mV steps and measures the capacitances by ac runs at the looked-up bias. The test asks 5 mV of V_GS, 2 % of gm and 2 % of each capacitance. `build/venv/bin/python -m pytest tests/test_gmid.py -k direct -s` prints every comparison. The worst were 0.35 mV of V_GS for the nfet at ff −40 °C, and 0.19 % of gm and 1.12 % of C_gd for the pfet at tt −40 °C.

That test holds two biases. A wider probe at the 12 um width, `build/venv/bin/python doc/gmid_tables/lookup_probe.py`, compares lookups at every table length with 1 mV sweeps and ac runs at tt 27 °C, ss −40 °C and ff 125 °C, in about 1.5 minutes on one core. It uses V_DS of 0.12, 0.27, 0.45, 0.7 and 1.1 V, all between table points, and V_SB of 0, 0.1, 0.3 and 0.5 V, with gm/ID from 5 to 20 in eight equal steps (nine targets) and V_GS half-way between table points (0.3125 to 1.7125 V in steps of 0.1 V). The capacitance points include deep triode. Its results at the table lengths are below (95th percentile and worst, for the nfet and the pfet).

| lookup | figure | nfet | pfet |
|---|---|---|---|
| by gm/ID, 10604 points | V_GS | 0.51 mV, 1.9 mV | 0.71 mV, 98 mV at the top of a curve (one point) |
| by gm/ID | I_D and gm | 0.94 %, 3.4 % | 1.2 %, beyond 100 % at that point |
| by V_GS, 18000 points | I_D, gm | 0.16 %, 3.5 % | 0.17 %, 0.77 % |
| by V_GS | gds | 1.2 %, 6.9 % | 1.4 %, 3.9 % |
| ac, 18000 points | C_gg | 0.12 %, 0.24 % | 0.14 %, 0.30 % |
| ac | C_gd of 0.1 fF or more | 0.74 %, 5.7 % | 1.7 %, 13 % |
| ac | C_dd | 0.80 %, 1.7 % | 0.60 %, 2.2 % |

Of the lookups by gm/ID, 91 missed gm by 2 % or more. Most of them (53) lie at V_DS = 0.12 V, near the edge of triode between the 0.1 and 0.15 V rows. From V_DS = 0.27 V up, 38 of 8476 missed 2 %, and the direct sweep never reached two more targets that the lookup found. Of these, 35 lie in weak inversion (nfet at ff 125 °C and gm/ID 18.1, pfet at ss −40 °C and gm/ID 20), where about 1 mV of V_GS is 2 % of the current, and 3 lie on the pfet's bump at L = 0.25 um. V_GS stayed within 1.4 mV there but for three pfet points near the top of a curve (3.7, 29 and 98 mV). The worst lookups by V_GS lie in weak inversion at L = 0.15 um and V_DS = 1.1 V (nfet at ff 125 °C, V_GS = 0.31 V).

Not covered by either: widths other than the unit finger, and mismatch.

## Charts

`make plots` draws I_D/W, gm/gds and f_T against gm/ID for every table length at tt 27 °C, |V_DS| = 0.4 V and V_SB = 0, in `doc/figures/gmid_nfet_tt_27.png` and `doc/figures/gmid_pfet_tt_27.png`, each with a note beside it that names its source. Points below 1 nA/um are left out.

![nfet](figures/gmid_nfet_tt_27.png)

![pfet](figures/gmid_pfet_tt_27.png)
