"""Runs of the mdac_mc bench behind doc/benches.md: the start against a longer run, and the free convergence.

    build/venv/bin/python doc/benches/mdac_mc_studies.py start --netlist build/extracted/telescopic_ota.spice
    build/venv/bin/python doc/benches/mdac_mc_studies.py free --netlist build/extracted/telescopic_ota.spice

start runs the bench as it is (pre = 0) and with four more pairs of periods in front (pre = 4), on the netlist and
on a copy whose replica gate sits --replica mV above cmref. free runs it without the shift for --pairs pairs of
periods and prints the state of C2 at the end of every phi1, and how much of its change over two periods is left
two periods later (ratio squared, if the bench's model holds).
Each run is one ngspice process on one core, in its own folder under build/studies.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import spice, waveform  # noqa: E402

BENCH = ROOT / "benches/mdac_mc.spice"
FIGURES = ("cm_error_mv", "offset_mv", "cm_drift_mv", "cmfb_shift_mv")


class StudyError(Exception):
    pass


def replace(text, old, new):
    if old not in text:
        raise StudyError(f"{BENCH.name} no longer holds {old!r}")
    return text.replace(old, new, 1)


def with_pre(text, pairs):
    changed, count = re.subn(r"(?m)^(\.param .*\bpre=)\d+", rf"\g<1>{pairs}", text)
    if count != 1:
        raise StudyError(f"{BENCH.name} has no parameter pre")
    return changed


def replica_offset(text, millivolts):
    """A netlist whose replica gate (the device with drain xr and gate on cmref) sits the offset above cmref.

    The device is found by its nets, so the same edit serves the schematic and the extracted netlist."""
    pattern = re.compile(r"(?m)^(X\S* xr )(cmref\S*)( )")
    found = pattern.findall(text)
    if len(found) != 1:
        raise StudyError(f"{len(found)} devices with drain xr and gate on cmref; the replica must be one")
    gate = found[0][1]
    text = pattern.sub(r"\1cmref_gate\3", text)
    ends = re.search(r"(?m)^\.ends\b", text)
    if ends is None:
        raise StudyError("netlist has no .ends")
    return text[:ends.start()] + f"vreplica cmref_gate {gate} {millivolts}m\n" + text[ends.start():]


def free_run(text, pairs):
    # the probe and the shift taken out, one run of the given length that keeps the state of c2
    start = text.index("* probe:")
    stop = text.index(".endc")
    control = (f"let tfree = tfirst + {2 * pairs}*20n\n"
               "tran 100p $&tfree\n"
               "write mdac_mc_free.raw v(outp) v(outn) v(cmfb) v(xdut.cmref)\n")
    return text[:start] + control + text[stop:]


def states(raw, pairs, vcm=1.0, tfirst=1.6e-9, period=20e-9):
    time, outp, outn, cmfb, cmref = waveform.transient(raw, "v(outp)", "v(outn)", "v(cmfb)", "v(xdut.cmref)")
    state = cmfb.real - cmref.real - (outp.real + outn.real) / 2 + vcm
    points = tfirst - 0.1e-9 + period * np.arange(2 * pairs + 1)
    return np.interp(points, time, state) * 1000


def run(job):
    name, text, netlist, corner, temp, folder = job
    output = spice.run(spice.deck(text, corner, temp, [netlist]), folder / name, timeout_s=1200)
    return name, spice.values(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("study", choices=("start", "free"))
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--replica", type=float, default=50.0, help="offset of the replica gate (mV)")
    parser.add_argument("--pairs", type=int, default=6, help="pairs of periods of the free run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    bench = BENCH.read_text()
    folder = ROOT / "build/studies/mdac_mc" / arguments.study
    folder.mkdir(parents=True, exist_ok=True)
    shifted = folder / f"replica_{arguments.replica:g}mv.spice"
    try:
        shifted.write_text(replica_offset(arguments.netlist.read_text(), arguments.replica))
        netlists = {"as drawn": arguments.netlist, f"replica {arguments.replica:+g} mV": shifted}
        jobs = []
        for index, (label, netlist) in enumerate(netlists.items()):
            if arguments.study == "start":
                for pairs in (0, 4):
                    jobs.append((f"{index}_pre_{pairs}", label, with_pre(bench, pairs), netlist))
            else:
                jobs.append((f"{index}_free", label, free_run(bench, arguments.pairs), netlist))
    except (OSError, StudyError) as error:
        print(f"mdac_mc_studies: {error}", file=sys.stderr)
        return 1

    runs = [(name, text, netlist, arguments.corner, arguments.temp, folder) for name, _, text, netlist in jobs]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = dict(pool.map(run, runs))

    print(f"study {arguments.study}, {arguments.corner} {arguments.temp:g} C, netlist {arguments.netlist}")
    if arguments.study == "start":
        print("| netlist | pairs in front | " + " | ".join(FIGURES) + " |")
        print("|---" * (len(FIGURES) + 2) + "|")
        for name, label, _, _ in jobs:
            pairs = name.rsplit("_", 1)[1]
            print(f"| {label} | {pairs} | " + " | ".join(f"{results[name][figure]:.3f}" for figure in FIGURES) + " |")
        for index, label in enumerate(netlists):
            gap = results[f"{index}_pre_0"]["cm_error_mv"] - results[f"{index}_pre_4"]["cm_error_mv"]
            print(f"{label}: cm_error_mv read at the start minus eight periods later = {gap:+.3f} mV")
        return 0

    for name, label, _, _ in jobs:
        values = states(folder / name / "mdac_mc_free.raw", arguments.pairs)
        print(f"{label}: state of c2 against the dc relation at each phi1 end (mV)")
        print("  " + " ".join(f"{value:.3f}" for value in values))
        steps = values[2:] - values[:-2]
        ratios = steps[2:] / steps[:-2]
        print("  step over two periods against the step two periods before: "
              + " ".join(f"{ratio:.3f}" for ratio in ratios))
    return 0


if __name__ == "__main__":
    sys.exit(main())
