"""Runs of the mdac bench behind doc/benches.md: longer starts, the held and free residue, and the time step.

    build/venv/bin/python doc/benches/mdac_studies.py periods --netlist build/extracted/telescopic_ota.spice
    build/venv/bin/python doc/benches/mdac_studies.py hold --netlist netlist/telescopic_ota.spice
    build/venv/bin/python doc/benches/mdac_studies.py step --netlist build/extracted/telescopic_ota.spice

Each variant is a copy of benches/mdac.spice with one change, run at one corner and temperature in its own folder
under build/studies, one ngspice process per core. The table goes to standard output.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mdac_post  # noqa: E402
from polesize import spice  # noqa: E402

BENCH = ROOT / "benches/mdac.spice"
FIGURES = ("settle_ns", "settle_numpy_ns", "final_error_mv", "cm_error_mv", "cm_drift_mv", "booster_dip_mv", "booster_recovery_ns")


def replace(text, old, new):
    if old not in text:
        raise SystemExit(f"mdac_studies: {BENCH.name} no longer holds {old!r}")
    return text.replace(old, new, 1)


def with_pre(text, periods):
    return re.sub(r"thold=40n pre=\d+", f"thold=40n pre={periods}", text)


def held_outputs(text):
    # the outputs held against ground in phi1, as finding R10 describes, instead of the floating source
    return replace(text, "vhold holdp holdn {vhold}", "vholdp holdp 0 {vcm + vhold/2}\nvholdn holdn 0 {vcm - vhold/2}")


def replica_offset(netlist, millivolts):
    # a source in series with the gate of the replica, so cmref sits that much below the level MPR asks
    text, count = re.subn(r"^XMPR xr cmref vdd vdd", "XMPR xr cmref_gate vdd vdd", netlist.read_text(), flags=re.M)
    if count != 1:
        raise SystemExit(f"mdac_studies: {netlist} has no 'XMPR xr cmref vdd vdd' line; use the schematic netlist")
    return replace(text, ".ends", f"vreplica cmref_gate cmref {millivolts}m\n.ends")


def run(job):
    name, text, netlist, corner, temp, folder = job
    output = spice.run(spice.deck(text, corner, temp, [netlist]), folder / name, timeout_s=1200)
    figures = spice.values(output)
    figures["settle_numpy_ns"] = mdac_post.settle_ns(folder / name / "mdac.raw")
    return name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("study", choices=("periods", "hold", "step"))
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    bench = BENCH.read_text()
    folder = ROOT / "build/studies" / arguments.study
    jobs = []
    if arguments.study == "periods":
        for periods in (0, 2, 6, 12):
            jobs.append((f"pre_{periods}", with_pre(bench, periods), arguments.netlist))
    elif arguments.study == "hold":
        folder.mkdir(parents=True, exist_ok=True)
        for millivolts in (0, 15):
            netlist = folder / f"replica_{millivolts}mv.spice"
            netlist.write_text(replica_offset(arguments.netlist, millivolts))
            for periods in (0, 12):
                jobs.append((f"free_{millivolts}mv_pre_{periods}", with_pre(bench, periods), netlist))
                jobs.append((f"held_{millivolts}mv_pre_{periods}", with_pre(held_outputs(bench), periods), netlist))
    else:
        jobs.append(("step_50ps", bench, arguments.netlist))
        jobs.append(("step_20ps", replace(bench, ".tran 50p {tend}", ".tran 20p {tend}"), arguments.netlist))

    jobs = [(name, text, netlist, arguments.corner, arguments.temp, folder) for name, text, netlist in jobs]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = dict(pool.map(run, jobs))

    print(f"study {arguments.study}, {arguments.corner} {arguments.temp:g} C, netlist {arguments.netlist}")
    print("| variant | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    for name, _, _, _, _, _ in jobs:
        print(f"| {name} | " + " | ".join(f"{results[name].get(figure, float('nan')):.4g}" for figure in FIGURES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
