# Models

The sizing step rests on seven circuit models from the thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), chapters 3 and 4. Each lives in `polesize/models/` and is derived in sympy from the circuit behind the thesis's equation: node equations, charge conservation or the differential equation of the output. A derivation runs the first time its model is used, checks the unit of every result it returns, and hands the expressions to NumPy through `sympy.lambdify`. No equation is typed from the thesis text. Three printed equations disagree with their derivation, and the project's form is used in each case (see the last section).

Every input is checked before it is used. A value that is not a finite number, a negative or zero capacitance, current or conductance, a bit count outside 1 to 16 and a feedback factor outside (0, 1] raise `ModelError` with the input's name. The unit check (`polesize/models/common.py`) gives each symbol a unit built from volt, ampere, second, metre and kelvin. It refuses a sum of unlike terms, a function such as exp, log or tanh whose argument carries a unit, and branches or comparisons in unlike units.

All quantities are in SI units. Capacitances are per side and voltages differential unless a function says otherwise.

## Residue gain and INL

`finite_gain` (thesis section 3.3.1). Charge conservation on the OTA input node of the flip-around stage, with Cs and Cf sampling the input, Cs switched to the DAC level D·Vref and Cf to the output, and an input capacitance Cp, gives the residue

V_res = [(1 + Cs/Cf)·Vin − (Cs/Cf)·D·Vref] / (1 + 1/(β·A0)),   β = Cf/(Cs + Cf + Cp).

For Cs = Cf and Cp = 0 the gain is 2/(1 + 2/A0), equation 3.2. The gain error 1/(1 + β·A0) is checked against the derivation each time it runs.

The INL is that of the stage followed by an ideal back end of `bits_after` bits over ±Vref, so the pair resolves `bits_after` + 1 bits. The stage decides D at ±Vref/4. The model computes the exact width of every output code over an input ramp from −Vref to +Vref, leaves out the two end codes and takes the line through the end points of the inner codes, as a histogram ramp test would. A gain error δ makes the residue a sawtooth whose largest departure from that line is 3·δ·Vref/8 at the comparator levels, which is 3·δ·2^(bits_after − 3) LSB. `least_gain` bisects on δ for an INL bound.

| case | INL (LSB) | least A0 for 0.25 LSB | least A0 for 0.5 LSB |
|---|---|---|---|
| 8 bits after, β = 0.5, A0 = 60 dB | 0.191 | 57.6 dB | 51.6 dB |
| 8 bits after, β = 0.4545 (Cp = 0.2 pF), A0 = 60 dB | 0.210 | 58.5 dB | 52.4 dB |

The specification's 60 dB therefore keeps the first stage within 0.25 LSB of a 9-bit pair with the planned input capacitance. For the thesis's 10-bit case (9 bits after the first stage) at 70 dB the model gives 0.121 LSB from the first stage alone. The thesis finds 70 dB needed for 0.25 LSB with its first two stages both at that gain, which the model does not cover, because it holds one stage with a finite gain and every other stage ideal.

A stage further back in the converter is placed with `stages_before`, the count of ideal 1.5-bit stages ahead of it, and the ramp then runs over the converter's input. The first stage's gain error is a slope over the converter's range, which the end-point line removes. Behind other stages the same transfer repeats once for every segment of the stages in front, so the error becomes a sawtooth across the converter's input that the end-point line leaves in place, and a stage further back needs more gain. The default of 0 is the first stage and gives the same figures as before. `stages_before` + `bits_after` may be at most 16.

| stage of a 10-bit converter, every other stage ideal | INL at 56.3 dB (LSB) | placed first | least A0 for 0.25 LSB | placed first |
|---|---|---|---|---|
| stage 2 (`stages_before=1`, 8 bits after) | 0.437 | 0.292 | 61.15 dB | 57.64 dB |
| stage 3 (`stages_before=2`, 7 bits after) | 0.252 | 0.145 | 56.38 dB | 51.55 dB |

The second simulation is a ramp of 512 samples per code through the whole converter (`converter_ramp_inl` in `doc/models/figures.py`, which `tests/test_model_finite_gain.py` loads), read through a code histogram. It gives 0.253 LSB for stage 3 at 56.3 dB, and bisected for 0.25 LSB it asks 3.50 dB more gain for stage 2 and 4.77 dB more for stage 3 than for the same stage placed first, against 3.51 and 4.83 dB from the model. The test holds the model within 0.01 LSB and 0.3 dB of the ramp.

## Settling

`settling` (thesis section 3.3.2). The node equations of the amplify phase, with the OTA driving the output node and Cf feeding it back onto the input node that Cs and Cin load, give β = Cf/(Cs + Cf + Cin) and C_Leff = Cout + Cf·(Cs + Cin)/(Cs + Cf + Cin), as in equations 3.6 and 3.7. During a large step the whole tail current charges the load, so the differential slew rate is SR = I_tail/C_Leff. In the linear region C_Leff·dv/dt = gm·β·e, with gm of one input device, so τ = C_Leff/(β·gm). The OTA leaves slewing where gm·β·e reaches the tail current, at an error of SR·τ.

The differential error falls at SR while it is above SR·τ and decays with τ below, continuous in value and slope. A step V comes within ε of its final value in

t = V/SR − τ + τ·ln(SR·τ/ε)   for V > SR·τ,   τ·ln(V/ε) for V ≤ SR·τ,

and in (V − ε)/SR when SR·τ ≤ ε. With gm = (gm/ID)·I_tail/2 the product SR·τ = 2/(β·gm/ID) does not depend on the current, so t·I_tail is constant and `least_tail_current` is exact. `residue_after` is the corrected g(x) of equation 3.11, the output reached after T_s/2. `printed_3_11`, `printed_time` and `printed_least_tail_current` keep the printed form for comparison only. The printed form falls to zero at |x| = τ·ξ, its segments do not meet at its own upper boundary, and it settles a 1 V step faster than a 0.965 V step.

Charge is shared at the φ2 edge before the OTA acts. Charge conservation on the OTA input node and on the output node, which Cf's bottom plate joins, gives the step left to the OTA (`step_left`, signed, so a caller passes its magnitude to `time`). The measured case of the `mdac` bench, D = −1 and Vin = 0 after a −0.5 V hold, leaves 0.9649 V with Cs = Cf = 1 pF, Cin = 0.2 pF and Cout = 0.75 pF.

| figure, 1 mV of tolerance | derived | equation 3.11 as printed |
|---|---|---|
| 1 V step at 0.55 mA, β = 0.45, C_Leff = 1.3 pF, gm/ID = 14.5 1/V | 5.787 ns | 1.833 ns |
| tail current for 6.5 ns, same case | 0.490 mA | 155.1 uA, which settles in 20.52 ns |
| 0.9649 V step at 0.55 mA, β = 0.4545, C_Leff = 1.2955 pF | 5.643 ns | 1.874 ns |

The model is compared with `doc/models/settling_tanh.spice`, a behavioural testbench of the flip-around stage with that capacitor network, ideal switches and a tanh transconductor that delivers ±(I_tail/2)·tanh(gm·v_id/I_tail) to the outputs. It has no output conductance, so the output settles to the ideal residue of +0.5 V. The settling time runs from the φ2 edge to the last instant at which the differential output is more than 1 mV from +0.5 V, read by `.meas` and again by the test from the raw file. `doc/models/figures.py` runs the testbench at both currents of the table below.

| tail current | testbench | model | model against testbench |
|---|---|---|---|
| 0.55 mA | 5.874 ns | 5.643 ns | −3.9 % |
| 156 uA | 20.677 ns | 19.895 ns | −3.8 % |

The model is optimistic by about 4 %, because the tanh cell leaves slewing gradually, so a tail sized exactly by `least_tail_current` would miss its target by that much on this testbench. The design review quotes 5.4 ns simulated at 0.55 mA. This testbench does not reproduce it: it gives 5.874 ns for the 0.965 V step, and a 1 V step is slower still. Because t·I_tail is constant in the testbench too, the second current adds little to the first. The testbench has no second pole, no booster and no switch resistance, so it says nothing about booster recovery (R9) or the switches of R1.

## Sampling capacitor

`sampling_capacitor` (thesis section 3.3.3). Both bounds give the least sampling capacitance per side.

The noise bound starts from equipartition on the sampling capacitance of each side. In the flip-around stage both Cs and Cf sample, so the input-referred noise is kT/(Cs + Cf) per side and twice that for the differential pair. The bound lets this noise cost at most a given loss of the ideal SNR of a resolution of n bits over the full scale: 2·kT/(Cs + Cf) ≤ (10^(loss/10) − 1)·Δ²/12 with Δ = FS/2^n. For the first stage (1 Vpp, 9 bits, 1 dB, 125 °C) Cs + Cf must be at least 134 fF, so Cs = Cf ≥ 67 fF. The noise does not bind, as the thesis also finds.

The mismatch bound asks that ε = Cs/Cf − 1, at k sigma, keeps the INL of the stage and an ideal back end within a bound. ε enters through the residue of `finite_gain`, and the larger and the smaller Cs are both tried, the worse one counting. The matching of one MIM capacitor is read from the kit each time: `sky130_fd_pr__cap_mim_m3_1` in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice` adds AGAUSS(0, 1, 1)·0.01·2.8·C/sqrt(W·L·mf) to its capacitance (parameter `czero`), a relative sigma of 2.8 %·um/sqrt(W·L). The capacitance per area and per perimeter (2.0 fF/um² and 0.19 fF/um at the typical corner) comes from the r+c corner files in `$PDK_ROOT/sky130A/libs.tech/ngspice/r+c`. Two equal square capacitors have a ratio sigma of sqrt(2)·2.8 %·um/side. The model uses the drawn side and leaves out the small `m3_dw` and `tol_m3` corrections. The coefficient is held as a fraction times um (0.028) and must lie from 0.001 to 0.05, so a figure printed in %·um, such as the thesis's 1.2, is refused instead of giving a 2.76 mm side.

| INL bound at 3 sigma, 8 bits after | ε allowed | least Cs = Cf | side of a square MIM |
|---|---|---|---|
| 0.25 LSB | 0.262 % | 4.15 pF | 45.4 um |
| 0.5 LSB | 0.523 % | 1.05 pF | 22.7 um |

The planned 1 pF (a side of 22.2 um) has a ratio sigma of 0.179 %, and at 3 sigma the INL reaches 0.51 LSB. With the kit's MIM matching, capacitor mismatch and not the DC gain sets the first stage's linearity at 1 pF. The specification holds no row on INL, so this is recorded here as a finding for the stage and not as an unmet row.

## Capacitor scaling

`capacitor_scaling` (thesis section 3.4.2). Each stage's sampling capacitance C_k (Cs + Cf per side) is the previous one divided by the scaling factor s. At a fixed closed-loop time constant τ a stage with gain G needs gm = C_Leff/(β·τ), and with the next stage's sampling capacitance as its load the derivation gives gm·τ = C_k·(G/s + 1 − 1/G), without OTA input capacitance. This is the bracket of equation 3.24 with G = 2^n and s = 2^(n·x). `transconductance` keeps the input capacitance as an input.

The power figure adds the stages' gm at equal input-referred kT/C noise. The noise of stage k is referred to the input through G^(2(k−1)), so the first stage's capacitance grows by the sum of (s/G²)^(k−1), and the figure is the bracket times that sum times the sum of s^−(k−1), relative to a chain without scaling. For an endless chain with G = 2 it goes as (s + 4)/((s − 1)(4 − s)), least at s = sqrt(40) − 4 = 2.32. For a chain of eight stages, the first among them, it is least at s = 2.38 (figure 0.210), and scaling by the stage gain of 2 costs 6 % more (figure 0.223). With eight stages after the first it is least at s = 2.36 (figure 0.188), and 2 again costs 6 % more. This agrees with the thesis's conclusion that the best factor is close to the stage gain. `stage_capacitors` lists the capacitances of the following stages with a floor.

## Gain boost

`gain_boost` (thesis sections 4.4 and 4.6). The small-signal cascode with a lower device of conductance gds1, a cascode of gm2, gds2 and body transconductance gmb2, and a booster that drives the cascode gate to −A1 times its source gives

r_out = 1/gds1 + 1/gds2 + ((1 + A1)·gm2 + gmb2)/(gds1·gds2),

whose leading term is (1 + A1)·gm2/(gds2·gds1). This agrees with equation 4.24 when gmb2 is left out. The input device's gm1 does not appear in it. The OTA's DC gain is gm1 times the NMOS and PMOS sides in parallel, and `a1_needed` solves the quadratic for the least booster gain shared by both sides.

With gm = 4 mS and gm/gds = 15 on every device, 70 dB asks A1 = 27.0. Read as r_out, equation 4.14 as printed would ask A1 = 7030. For the first cut at tt 27 °C the derivation gives 4.71 MΩ on the NMOS side and 29.5 MΩ on the PMOS side, against 4.7 and 29.4 MΩ in the hand calculation of `doc/first_cut.md`. The 4 um cut gave 4.79 and 30.7 MΩ, against 4.8 and 30.6 MΩ by hand.

## Booster placement

`booster` (thesis section 4.6, inequality 4.27). The booster's unity-gain frequency ω4 must lie above the closed-loop bandwidth β·ω5 and below the main amplifier's second pole ω6, both strictly. `unity_gain(gm, load)` derives gm/C from a transconductor into a capacitor and gives ω5 (gm1/C_Leff). For ω4 the booster loop model of `doc/boosters.md` is used, because even with every inner pole far away the booster's ω4 is (gm2/G)·gm_pair/C_g, with G the conductance at the cascode source, so gm/C reads it high by G/gm2 (about 1.25). `loop_placement(beta, omega5, loop, omega6)` applies the rule with ω4 taken from that model. `cascode_pole(gm2, gmb2, c_node)` gives ω6 from the cascode-source node with gate, body and drain at AC ground, (gm2 + gmb2 + gds1 + gds2)/C_nc, with the gds terms dropped as in equation 4.21. It assumes the booster's gain is below 1 at ω6 and leaves out the booster's own second pole.

`placement(beta, omega5, omega4, omega6)` returns the bounds, whether ω4 lies inside, and the margins ω4/(β·ω5) and ω6/ω4. When it fails it names the bound and the factor by which ω4 must move:

| `fails` | condition | `factor` |
|---|---|---|
| `lower` | ω4 ≤ β·ω5 | β·ω5/ω4, the rise that ω4 needs |
| `upper` | ω4 ≥ ω6 | ω4/ω6, the fall that ω4 needs |
| `window` | β·ω5 ≥ ω6, so that no ω4 fits | β·ω5/ω6, the rise that ω6/(β·ω5) needs |

An empty window is reported ahead of the other two. `worst(placements)` returns the placement with the least margin, the first of equal margins. It ranks by margin only, so a caller that must treat an empty window first checks `fails`. At gm1 = 4 mS, C_Leff = 1.3 pF and β = 0.45 the lower bound is β·ω5 = 1.385·10⁹ rad/s (220 MHz).

## CMFB

`cmfb` (thesis section 4.3, figures 4-4 to 4-6). Charge conservation on the common node of two capacitors charged to V_DC gives Vb = (C1·V1 + C2·V2)/(C1 + C2) with V1 = Vop − V_DC and V2 = Von − V_DC, and Vb = Vcm − V_DC for equal capacitors (equations 4.8 to 4.13, `level_shift`).

In the symmetric-load network of figure 4-6 two C1 sets take turns, so C2 is refreshed twice per clock period. A refresh shares a fresh C1 at the nominal level with C2, which keeps C2/(C1 + C2) of its error. The MP gate charge drops out as long as the common-mode loop settles within a half period, because `cmfb` returns to the same voltage after each refresh. An error e0 is e0·(C2/(C1 + C2))^n after n refreshes (`error_after`), and a bench preset at the nominal level reads e·(1 − (C2/(C1 + C2))^n) of a settled error e (`read_error`). `refreshes_to_settle` and `periods_to_settle` give the least count that comes within a bound: 50 mV takes 18 refreshes, 9 periods, to come within 1 mV at C2 = 4·C1 (50·0.8^18 = 0.90 mV, against 1.41 mV after 16) and 42 refreshes, 21 periods, at C2 = 10·C1.

The level shift has no loop gain. With the CMFB's DC relation `cmfb` = output common mode − (vcm − cmref) and a common-mode gain A_cm from `cmfb` to the outputs, the settled error is A_cm/(1 + A_cm)·(v_need − cmref), where v_need is the MP gate level that holds the outputs at vcm (`settled_error`). It tends to the replica's error itself as A_cm grows (design review R3): −49.95 mV of a 50 mV replica error at A_cm = 1000. Switch charge injection is not in the model.

The model is compared with `doc/models/cmfb_sc.spice`, a behavioural ngspice testbench of the symmetric-load network with ideal switches, a 50 MS/s clock and an ideal transconductor (4 mS into 1 pF per output, 0.64 pF on `cmfb`) in place of the OTA. It starts from a preset at the nominal level with the replica 50 mV high, C1 = 50 fF.

| figure | C2 = 4·C1, testbench | model | C2 = 10·C1, testbench | model |
|---|---|---|---|---|
| error read after refreshes 1, 2, 3 (mV) | −10.000, −18.000, −24.400 | the same | −4.5454, −8.6777, −12.434 | −4.5455, −8.6777, −12.434 |
| settled error (mV) | −50.000 | −50.000 | −49.9995 | −50.000 |
| refreshes to come within 1 mV | 18 | 18 | 42 | 42 |

The testbench makes the model's own idealisations (ideal switches, no injection, a common-mode loop that settles within the half period), so the agreement checks the charge bookkeeping, the order of the refreshes and the count, and not the real circuit. The first cut's worst CMFB transmission gate, 25.1 kΩ at ss −40 °C, would leave about 1 % of each transfer undone by estimate, which moves the fraction kept from 0.800 to about 0.802 and the error after 18 refreshes from 0.90 to about 0.94 mV. This estimate was not simulated.

## Checks

Every check below runs in `make check` with the unit tests.

| model | check | test |
|---|---|---|
| all | unit check of every derived result; unlike sums, functions of quantities with a unit and printed equation 4.14 as r_out fail | `tests/test_model_common.py` |
| finite_gain | INL against 3·δ·2^(bits_after − 3) by hand within 2 %, and against a ramp of 512 samples per code through the stage and the back end within 0.01 LSB; stages 2 and 3 of a 10-bit converter against a ramp through the whole converter within 0.01 LSB and their least gain within 0.3 dB | `tests/test_model_finite_gain.py` |
| settling | slew rate, time constant, settling time and the printed form by hand; the tanh testbench at 0.55 mA and 156 uA within 10 %; the review's charge-sharing figures within 1 mV | `tests/test_model_settling.py` |
| sampling_capacitor | the thesis's 10-bit noise case by hand (50.32 fF against 49.91 fF printed); the MIM coefficient read from the kit, with cases just past each end of its range; the mismatch bound by hand from the ε it finds | `tests/test_model_sampling_capacitor.py` |
| capacitor_scaling | the endless-chain optimum sqrt(40) − 4 and the figure ratio 7/6 by hand | `tests/test_model_capacitor_scaling.py` |
| gain_boost | r_out by hand and against a nodal solve of the boosted cascode; the gain over gm1 from that solve at gm1 and 2·gm1 equal to each other and within 0.5 % of r_out; A1 = 28 within 10 % for 70 dB (R2), the printed form near 7000 | `tests/test_model_gain_boost.py` |
| booster | β·ω5 by hand; cases just past and just inside each bound, equality and an empty window; `worst` in both orders | `tests/test_model_booster.py` |
| booster_loop | the derived DC gain, output and mirror poles, mirror zero and the product of the inner poles; a round point by hand (ω4 within 15 %, second pole and its node within 20 %, phase margin within 3°); the cascode's gate-source capacitance by hand (ω4 from C_g + c_gs·(1 − A_x)); T(jω), ω4 and the phase margin against a complex nodal solve with and without c_gs; c_gs = 0 against the model before it; the one-pole limit; and, once, against the `booster` bench at tt 27 °C (`doc/boosters/model_check.py`) | `tests/test_model_booster_loop.py` |
| booster_recovery | the first cut's 20 and 40 uA keep-alive sinks; the four recovery cases by hand within 0.1 %; the return against small explicit steps of the clipped current within 0.2 %; the excursion and the keep-alive needed in both orders; and, once, against the `mdac` bench at tt 27 °C, which it misses (`doc/boosters.md`) | `tests/test_model_booster_recovery.py` |
| cmfb | the review's 18 refreshes and 9 periods; the switched-capacitor testbench at C2 = 4·C1 and 10·C1 within 10 % | `tests/test_model_cmfb.py` |

Each module's tests also feed it NaN, infinite, negative, zero and non-numeric inputs, which must raise `ModelError` naming the input.

`make plots` draws `doc/figures/inl_vs_gain.png` and `doc/figures/settling_vs_tail.png` from these models, each with a note that names what it shows. `build/venv/bin/python doc/models/figures.py` prints the figures of this page that no unit test prints, from the models and the tanh testbench, in about 5 s.

## Where the thesis text differs

| equation | as printed | as derived here |
|---|---|---|
| 3.11, middle segment | τ·ξ·exp(−(\|x\|/(τ·ξ) − 1)·T_s/(2τ)) left after the half period | τ·ξ·exp(−(T_s/2 − \|x\|/ξ + τ)/τ): the slewing time and the linear time add |
| 3.11, boundaries | (τ + T_s)·ξ | (τ + T_s/2)·ξ, where slewing fills the half period |
| 4.14 | r_out ≈ A1·gm2·gm1/(gds2·gds1) | r_out ≈ (1 + A1)·gm2/(gds2·gds1); the printed form has no unit and is one side's boosted gain |
| 3.16 | the DAC term scaled by 1 + ε/2 | scaled by 1 + ε in the flip-around stage, where both capacitors sample |
| 3.19 | ΔC/C ≈ 200·ε (in %) | ΔC/C ≈ 100·ε (in %), since C1 + C2 = (2 + ε)·Cf; the model works with ε directly |
