"""Figures of doc/models.md that no unit test prints, from the models and the tanh testbench.

    build/venv/bin/python doc/models/figures.py [--work build/models_figures]

Needs PDK_ROOT for the MIM matching and ngspice for the testbench. The figures are printed under the heading of
the section of doc/models.md that quotes them.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import spice  # noqa: E402
from polesize.models import (capacitor_scaling, finite_gain, gain_boost, sampling_capacitor,  # noqa: E402
                             settling)

DECK = ROOT / "doc/models/settling_tanh.spice"
PARAMETERS = ".param itail=0.55m gmid=14.5"
GM_ID = 14.5
CS, CF, CIN, COUT = 1e-12, 1e-12, 0.2e-12, 0.75e-12
TOLERANCE = 1e-3

# first cut at tt 27 C, with 4 um fingers (doc/first_cut.md at commit 1aeba02) and with 12 um fingers
FIRST_CUTS = {
    "4 um": {"nmos": (34, 3.86e-3, 70.8e-6, 400e-6), "pmos": (44, 2.75e-3, 79.4e-6, 50.9e-6)},
    "12 um": {"nmos": (447 / (3.69 + 10.43), 3.48e-3, 62.6e-6, 387e-6),
              "pmos": (347 / (2.41 + 5.88), 2.52e-3, 76.2e-6, 48.1e-6)},
}


def decibels(ratio):
    return 20 * math.log10(ratio)


def converter_ramp_inl(a0, stages_before, bits_after, per_code=512):
    """INL read by a code histogram of a ramp through ideal stages, the stage of gain A0 and an ideal back end."""
    error = finite_gain.gain_error(a0)
    bits = stages_before + bits_after + 1
    samples = 2**bits * per_code
    level = -1 + (np.arange(samples) + 0.5) * 2 / samples
    codes = np.zeros(samples, dtype=np.int64)
    for place in range(stages_before + 1):
        decision = np.where(level < -0.25, -1, np.where(level < 0.25, 0, 1))
        codes += (decision + 1) * 2 ** (bits - 2 - place)
        gain = 1 - error if place == stages_before else 1.0
        level = gain * (2 * level - decision)
    codes += np.clip(np.floor((level + 1) / 2 * 2**bits_after), 0, 2**bits_after - 1).astype(np.int64)
    histogram = np.bincount(codes, minlength=2**bits).astype(float)
    return float(np.max(np.abs(finite_gain.inl_profile(histogram))))


def ramp_least_gain_db(stages_before, bits_after, bound=0.25):
    low, high = 30.0, 100.0
    while high - low > 0.001:
        middle = (low + high) / 2
        if converter_ramp_inl(10 ** (middle / 20), stages_before, bits_after) <= bound:
            high = middle
        else:
            low = middle
    return high


def residue_gain():
    print("## residue gain and INL")
    for label, cp in (("beta = 0.5", 0.0), ("beta = 0.4545", 0.2)):
        inl = finite_gain.inl_lsb(1000.0, 8, cp=cp)
        least = [decibels(finite_gain.least_gain(bound, 8, cp=cp)) for bound in (0.25, 0.5)]
        print(f"8 bits after, {label}, 60 dB: INL {inl:.3f} LSB, least A0 {least[0]:.2f} dB for 0.25 LSB, "
              f"{least[1]:.2f} dB for 0.5 LSB")
    print(f"9 bits after, 70 dB: INL {finite_gain.inl_lsb(10 ** 3.5, 9):.3f} LSB")

    a0 = 10 ** (56.3 / 20)
    for stages_before, bits_after in ((1, 8), (2, 7)):
        placed = finite_gain.inl_lsb(a0, bits_after, stages_before=stages_before)
        first = finite_gain.inl_lsb(a0, bits_after)
        least = decibels(finite_gain.least_gain(0.25, bits_after, stages_before=stages_before))
        least_first = decibels(finite_gain.least_gain(0.25, bits_after))
        print(f"stage {stages_before + 1} at 56.3 dB: INL {placed:.3f} LSB, placed first {first:.3f} LSB; "
              f"least A0 for 0.25 LSB {least:.2f} dB, placed first {least_first:.2f} dB, "
              f"{least - least_first:.2f} dB more")

    # the ramp through the whole converter, a second reading of the same figures
    first = {bits_after: ramp_least_gain_db(0, bits_after) for bits_after in (7, 8)}
    for stages_before, bits_after in ((1, 8), (2, 7)):
        read = converter_ramp_inl(a0, stages_before, bits_after)
        shift = ramp_least_gain_db(stages_before, bits_after) - first[bits_after]
        print(f"stage {stages_before + 1}, converter ramp of 512 samples per code: INL {read:.3f} LSB at 56.3 dB, "
              f"{shift:.2f} dB more gain than placed first for 0.25 LSB")


def settling_figures(work):
    print("## settling")
    beta = settling.feedback_factor(CS, CF, CIN)
    load = settling.effective_load(CS, CF, CIN, COUT)
    step = settling.step_left(0.0, -1, -0.5, 0.5, CS, CF, CIN, COUT)
    slew, tau = settling.tail_slew_rate(0.55e-3, load), settling.time_constant(0.55e-3, beta, load, GM_ID)
    print(f"{step:.4f} V step at 0.55 mA, beta {beta:.4f}, C_Leff {load * 1e12:.4f} pF: "
          f"derived {settling.time(step, slew, tau, TOLERANCE) * 1e9:.3f} ns, "
          f"printed {settling.printed_time(step, slew, tau, TOLERANCE) * 1e9:.3f} ns")

    text = DECK.read_text()
    for tail in (0.55e-3, 156e-6):
        folder = work / f"tanh_{tail * 1e6:g}uA"
        spice.execute(text.replace(PARAMETERS, f".param itail={tail!r} gmid={GM_ID!r}"), folder, "settling_tanh",
                      timeout_s=120)
        bench = spice.values((folder / "settling_tanh.out").read_text())["settle_ns"]
        model = settling.time(step, settling.tail_slew_rate(tail, load),
                              settling.time_constant(tail, beta, load, GM_ID), TOLERANCE) * 1e9
        print(f"tanh testbench at {tail * 1e6:g} uA: {bench:.3f} ns, model {model:.3f} ns, "
              f"{(model / bench - 1) * 100:+.1f} %")


def sampling_figures():
    print("## sampling capacitor")
    total = sampling_capacitor.thermal_bound(1.0, 9, 398.15, 1.0)
    print(f"noise bound, 1 Vpp, 9 bits, 1 dB, 125 C: Cs + Cf {total * 1e15:.1f} fF, "
          f"Cs = Cf {total / 2 * 1e15:.1f} fF")
    for bound in (0.25, 0.5):
        found = sampling_capacitor.mismatch_bound(bound, 8)
        print(f"{bound} LSB at 3 sigma: epsilon {found.epsilon_limit * 100:.3f} %, "
              f"Cs = Cf {found.capacitance_f * 1e12:.2f} pF, side {found.side_um:.1f} um")

    matching, density = sampling_capacitor.kit_matching(), sampling_capacitor.kit_density()
    sigma = sampling_capacitor.ratio_sigma(1e-12, matching, density)
    inl = max(finite_gain.inl_lsb(math.inf, 8, cs=1 + sign * 3 * sigma) for sign in (1, -1))
    print(f"1 pF: side {sampling_capacitor.square_side(1e-12, density):.1f} um, ratio sigma {sigma * 100:.3f} %, "
          f"INL at 3 sigma {inl:.2f} LSB")


def scaling_figures():
    print("## capacitor scaling")
    for stages in (8, 9):
        best = capacitor_scaling.best_scaling(stages)
        at_best, at_two = (capacitor_scaling.power_figure(scaling, stages) for scaling in (best, 2.0))
        print(f"{stages} stages in all: least at s = {best:.2f} (figure {at_best:.3f}), s = 2 gives {at_two:.3f}, "
              f"{(at_two / at_best - 1) * 100:.0f} % more")


def boost_figures():
    print("## gain boost")
    side = {"gm2": 4e-3, "gds2": 4e-3 / 15, "gds1": 4e-3 / 15}
    a1 = gain_boost.a1_needed(10 ** 3.5, 4e-3, side, side)
    printed = 2 * 10 ** 3.5 / 4e-3 * side["gds2"] * side["gds1"] / 4e-3**2
    print(f"70 dB with gm 4 mS and gm/gds 15: A1 {a1:.1f}, equation 4.14 as printed {printed:.0f}")
    for label, sides in FIRST_CUTS.items():
        found = {name: gain_boost.r_out(gm2, gds2, gds1, a1) for name, (a1, gm2, gds2, gds1) in sides.items()}
        print(f"first cut, {label} fingers: r_out {found['nmos'] / 1e6:.2f} MOhm NMOS side, "
              f"{found['pmos'] / 1e6:.2f} MOhm PMOS side")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build/models_figures")
    arguments = parser.parse_args(argv)

    residue_gain()
    settling_figures(arguments.work)
    sampling_figures()
    scaling_figures()
    boost_figures()
    return 0


if __name__ == "__main__":
    sys.exit(main())
