"""Crossover of the loop bench against open-loop gain times feedback factor, from loop_check.spice."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import raw, spice  # noqa: E402

CHECK = Path(__file__).with_name("loop_check.spice")
LOOP = ROOT / "benches/loop.spice"
TOLERANCE = 0.10


class CheckError(Exception):
    """A check deck that did not run or left no usable result."""


def loop_gain(path):
    """Frequency and a*beta from the raw file that loop_check.spice writes."""
    try:
        plots = raw.read(path)
    except raw.RawError as error:
        raise CheckError(str(error)) from None
    plot = plots[-1]
    try:
        frequency = plot["frequency"].real
        output = plot["outp"] - plot["outn"]
        gain = output / (plot["inp"] - plot["inn"])
        beta = -(plot["xinp"] - plot["xinn"]) / output
    except KeyError as error:
        raise CheckError(f"{path}: {error.args[0]}") from None
    loop = gain * beta
    if len(frequency) < 2 or not np.all(np.isfinite(loop)) or np.any(np.diff(frequency) <= 0):
        raise CheckError(f"{path}: no usable frequency sweep")
    return frequency, loop


def crossover(frequency, loop):
    """Frequency of the first fall of |loop| through 1 and the phase margin there, log-frequency interpolation."""
    level = 20 * np.log10(np.abs(loop))
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if not len(falls):
        raise CheckError("|a*beta| never falls through 1 in the sweep")
    index = falls[0]
    x = np.log10(frequency[index:index + 2])
    share = level[index] / (level[index] - level[index + 1])
    crossover_hz = 10 ** (x[0] + share * (x[1] - x[0]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_deg = phase[index] + share * (phase[index + 1] - phase[index])
    return crossover_hz, 180 + phase_deg


def run_decks(netlist, corner, temp, folder):
    """Both decks on one netlist, side by side; the figures of each, crossovers in MHz."""
    folder = Path(folder)

    def bench(path, name):
        text = spice.deck(path.read_text(), corner, temp, [netlist])
        return spice.run(text, folder / name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        loop_run = pool.submit(bench, LOOP, "loop")
        check_run = pool.submit(bench, CHECK, "loop_check")
        printed = spice.values(loop_run.result())
        check_run.result()
    missing = {"pm_deg", "crossover_mhz"} - printed.keys()
    if missing:
        raise CheckError(f"loop bench printed no {', '.join(sorted(missing))}")
    crossover_hz, margin = crossover(*loop_gain(folder / "loop_check/loop_check.raw"))
    return {"loop_crossover_mhz": printed["crossover_mhz"], "loop_pm_deg": printed["pm_deg"],
            "check_crossover_mhz": crossover_hz / 1e6, "check_pm_deg": margin}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", type=Path, default=ROOT / "netlist/telescopic_ota.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/decks/loop_check")
    arguments = parser.parse_args()
    try:
        figures = run_decks(arguments.include, arguments.corner, arguments.temp, arguments.folder)
    except (CheckError, spice.SpiceError) as error:
        sys.exit(f"loop_check: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    ratio = figures["loop_crossover_mhz"] / figures["check_crossover_mhz"] - 1
    print(f"crossover_difference = {100 * ratio:+.2f} %")
    if abs(ratio) > TOLERANCE:
        sys.exit(f"loop_check: crossovers differ by more than {100 * TOLERANCE:.0f} %")


if __name__ == "__main__":
    main()
