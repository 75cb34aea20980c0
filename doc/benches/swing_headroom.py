"""Saturation margins of the signal path at rest against the length of MRPT, which sets xp, at the nine points."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import spice  # noqa: E402

DECK = Path(__file__).with_name("swing_headroom.spice")
NETLIST = ROOT / "netlist/telescopic_ota.spice"
POINTS = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125)]
MARGINS = ("mp_spare", "mpc_spare", "mnc_spare", "mni_spare", "mn_spare")
FIGURES = MARGINS + ("xp", "xn")


class StudyError(Exception):
    """A netlist without exactly one MRPT."""


def with_length(netlist, length):
    """The netlist with MRPT drawn at another length."""
    text, count = re.subn(r"(?m)^(XMRPT .*\bl=)\S+", rf"\g<1>{length:g}", netlist)
    if count != 1:
        raise StudyError(f"the netlist holds {count} MRPT lines, not one")
    return text


def least(rows, name):
    """The row with the smallest value of one figure."""
    return min(rows, key=lambda row: row[name])


def run_point(netlist, corner, temp, cmoff, folder):
    text = re.sub(r"(?m)^(\.param .*\bcmoff=)\S+", rf"\g<1>{cmoff:g}", DECK.read_text())
    output = spice.run(spice.deck(text, corner, temp, [netlist]), folder)
    return {"corner": corner, "temp": temp, **spice.figures(output, FIGURES)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lengths", type=float, nargs="+", default=[6, 5.5, 5.25, 5, 4.5])
    parser.add_argument("--cmoff", type=float, default=0.024, help="output common mode above vcm, V")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/decks/swing_headroom")
    arguments = parser.parse_args()
    netlist = NETLIST.read_text()
    jobs = []
    for length in arguments.lengths:
        path = arguments.folder / f"l_{length:g}" / "telescopic_ota.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        try:
            path.write_text(with_length(netlist, length))
        except StudyError as error:
            sys.exit(f"swing_headroom: {error}")
        jobs += [(length, path, corner, temp) for corner, temp in POINTS]
    try:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            rows = list(pool.map(lambda job: {"length": job[0], **run_point(
                job[1], job[2], job[3], arguments.cmoff, job[1].parent / f"{job[2]}_{job[3]}")}, jobs))
    except (StudyError, spice.SpiceError) as error:
        sys.exit(f"swing_headroom: {error}")

    print("# written by doc/benches/swing_headroom.py on the schematic netlist; V_DS - V_DSAT at rest in mV")
    print(f"# output common mode {1000*arguments.cmoff:g} mV above vcm")
    print("| MRPT L (um) | point | MP | MPC | MNC | MNI | MN | xp (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['length']:g} | {row['corner']} {row['temp']} C | " +
              " | ".join(f"{1000*row[name]:.1f}" for name in MARGINS) + f" | {row['xp']:.4f} |")
    print()
    print("| MRPT L (um) | least MP margin | least MPC margin |")
    print("|---|---|---|")
    for length in arguments.lengths:
        group = [row for row in rows if row["length"] == length]
        mp, mpc = least(group, "mp_spare"), least(group, "mpc_spare")
        print(f"| {length:g} | {1000*mp['mp_spare']:.1f} mV at {mp['corner']} {mp['temp']} C | "
              f"{1000*mpc['mpc_spare']:.1f} mV at {mpc['corner']} {mpc['temp']} C |")


if __name__ == "__main__":
    main()
