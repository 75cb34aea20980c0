"""Spread of the run time of the step probe and of the mdac bench between runs of the same deck on one core.

    taskset -c N build/venv/bin/python doc/ci_budget/run_spread.py [--runs 3] [--work build/run_spread]

The runs alternate between the two decks, on the extracted RC netlist at tt 27 C, one ngspice thread each. The
wall time includes reading the kit and the netlist, as the bench budgets do.
"""

import argparse
import math
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import spice  # noqa: E402

DECKS = {"step": ROOT / "doc/layout/step.spice", "mdac": ROOT / "benches/mdac.spice"}
COUNTS = {"transient_s": "Transient analysis time", "iterations": "Transient iterations",
          "points": "Transient timepoints"}


def with_rusage(text):
    # the mdac bench prints no counts of its own, so rusage is added before its .endc
    if re.search(r"(?m)^rusage all\s*$", text):
        return text
    return re.sub(r"(?m)^\.endc\s*$", "rusage all\n.endc", text, count=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/extracted/telescopic_ota.spice")
    parser.add_argument("--runs", type=int, default=3)
    parser.add_argument("--work", type=Path, default=ROOT / "build/run_spread")
    arguments = parser.parse_args(argv)

    texts = {name: spice.deck(with_rusage(path.read_text()), "tt", 27.0, [arguments.netlist])
             for name, path in DECKS.items()}
    found = {name: [] for name in DECKS}
    for run in range(arguments.runs):
        for name, text in texts.items():
            started = time.monotonic()
            output = spice.run(text, arguments.work / f"{name}_{run}", timeout_s=600)
            wall = time.monotonic() - started
            counts = {key: float(match.group(1)) for key, label in COUNTS.items()
                      if (match := re.search(rf"(?m)^{label} = (\S+)", output))}
            found[name].append((wall, counts))
            print(f"{name} run {run + 1}: wall {wall:.1f} s, transient {counts.get('transient_s', math.nan):.2f} s, "
                  f"{counts.get('iterations', 0):.0f} iterations at {counts.get('points', 0):.0f} time points",
                  flush=True)

    for name, runs in found.items():
        walls = [wall for wall, _ in runs]
        transients = [counts["transient_s"] for _, counts in runs if "transient_s" in counts]
        line = f"{name}: wall {min(walls):.1f} to {max(walls):.1f} s ({max(walls) / min(walls) - 1:+.0%})"
        if transients:
            line += (f", transient {min(transients):.2f} to {max(transients):.2f} s "
                     f"({max(transients) / min(transients) - 1:+.0%})")
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
