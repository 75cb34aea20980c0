"""Booster bench studies: the place of the shunt port, and the node that holds the second pole of each booster loop."""

import argparse
import importlib.util
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import spice  # noqa: E402

spec = importlib.util.spec_from_file_location("booster", ROOT / "benches/booster.py")
booster = importlib.util.module_from_spec(spec)
spec.loader.exec_module(booster)

# node groups of each booster pair, loaded on both sides at once
GROUPS = {"n": ("dn", "mn", "tn", "xn", "gn"), "p": ("dp", "mp", "tp", "xp", "gp")}
EXTRA_F = 20e-15


def write_header(folder, corner, temp):
    path = Path(folder) / "header.spice"
    path.write_text(f"{spice.models(corner)}\n.temp {temp}\n.param vdd=1.8\n")
    return path


def run_case(netlist, folder, header, shunts=None, loads=()):
    """Port admittances of one bench run with the shunt ports moved or capacitance added on some nodes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nets = [net for pair in booster.LOOPS.values() for net in pair]
    cells, branches = booster.place_probe(Path(netlist).read_text(), booster.SCHEMATIC.read_text(), nets)
    pins, lines = booster.probes(branches, shunts)

    # capacitors stay outside the cell, on pins added for them
    if loads:
        head, _, rest = cells.partition("\n.subckt telescopic_ota ")
        first, _, body = rest.partition("\n")
        cells = f"{head}\n.subckt telescopic_ota {first} {' '.join(loads)}\n{body}"
        pins += [f"load_{node}" for node in loads]
        lines += [f"cload_{node} load_{node} 0 {EXTRA_F}" for node in loads]

    (folder / "probed.spice").write_text(cells + "\n")
    deck = booster.write_deck(booster.BENCH.read_text(), Path(header).resolve(), (folder / "probed.spice").resolve(),
                              pins, lines)
    (folder / "booster.sp").write_text(deck)
    frequency, matrix = booster.simulate(folder)
    return frequency, matrix, min(sum(branch.net == net for branch in branches) for net in nets)


def loops(frequency, matrix):
    """Crossover, phase margin and the frequency of -135 deg of each loop."""
    found = {}
    for probe, name in enumerate(("main", *booster.LOOPS)):
        loop = booster.tian(matrix, probe)
        hertz, margin = booster.crossover(frequency, loop, name)
        phase = np.degrees(np.unwrap(np.angle(loop)))
        below = np.flatnonzero((phase[:-1] > -135) & (phase[1:] <= -135))
        if len(below):
            index = below[0]
            share = (phase[index] + 135) / (phase[index] - phase[index + 1])
            x = np.log10(frequency[index:index + 2])
            lag = 10 ** (x[0] + share * (x[1] - x[0]))
        else:
            lag = float("nan")
        found[name] = (hertz / 1e6, margin, lag / 1e6)
    return found


def shunt_study(arguments):
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder, arguments.corner, arguments.temp)
    _, _, count = run_case(arguments.netlist, folder / "first", header)
    cases = {f"piece {index} of each net": {"n": (index, index), "p": (index, index)} for index in range(count)}
    with ThreadPoolExecutor(arguments.jobs) as pool:
        done = {name: pool.submit(run_case, arguments.netlist, folder / f"shunt{number}", header, shunts)
                for number, (name, shunts) in enumerate(cases.items())}
    print("| shunt port at | pm_n_deg | ugf_n_mhz | pm_p_deg | ugf_p_mhz | crossover_mhz | pm_main_deg |")
    print("|---|---|---|---|---|---|---|")
    for name, job in done.items():
        frequency, matrix, _ = job.result()
        found = loops(frequency, matrix)
        print(f"| {name} | {found['n'][1]:.2f} | {found['n'][0]:.1f} | {found['p'][1]:.2f} | {found['p'][0]:.1f} | "
              f"{found['main'][0]:.2f} | {found['main'][1]:.2f} |")


def pole_study(arguments):
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder, arguments.corner, arguments.temp)
    cases = {"none": ()} | {group: (f"{group}1", f"{group}2") for group in itertools.chain(*GROUPS.values())}
    with ThreadPoolExecutor(arguments.jobs) as pool:
        done = {name: pool.submit(run_case, arguments.netlist, folder / f"load_{name}", header, None, loads)
                for name, loads in cases.items()}
    found = {name: loops(*job.result()[:2]) for name, job in done.items()}
    base = found["none"]
    print(f"{EXTRA_F * 1e15:g} fF added on both nodes of a pair, {arguments.corner} {arguments.temp:g} C")
    print()
    print("| added at | loop | ugf (MHz) | pm (deg) | -135 deg at (MHz) | shift of -135 deg |")
    print("|---|---|---|---|---|---|")
    for name in cases:
        kinds = list(booster.LOOPS) if name == "none" else [kind for kind, groups in GROUPS.items() if name in groups]
        for kind in kinds:
            ugf, margin, lag = found[name][kind]
            shift = lag / base[kind][2] - 1
            print(f"| {name} | {kind}mos booster | {ugf:.1f} | {margin:.2f} | {lag:.1f} | {100 * shift:+.1f} % |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=("shunt", "poles"))
    parser.add_argument("--netlist", default=ROOT / "build/extracted/telescopic_ota.spice", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default=27, type=float)
    parser.add_argument("--folder", default=ROOT / "build/studies/booster", type=Path)
    parser.add_argument("--jobs", default=1, type=int)
    arguments = parser.parse_args()
    os.environ.pop("SPICE_USERINIT_DIR", None)
    try:
        {"shunt": shunt_study, "poles": pole_study}[arguments.study](arguments)
    except booster.BoosterError as error:
        sys.exit(f"booster_study: {error}")


if __name__ == "__main__":
    main()
