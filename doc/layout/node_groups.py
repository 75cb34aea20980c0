"""Closed-loop step of the OTA with the parasitics of one group of nets at a time, written to node_groups.txt.

Run from the checkout as build/venv/bin/python doc/layout/node_groups.py. Every ngspice process runs on one
core of --cores with one thread.
"""

import argparse
import os
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

from polesize import parasitics, spice

HERE = Path(__file__).resolve().parent
POINTS = (("tt", 27.0), ("ff", 125.0))
FULL_TIMEOUT_S = 3600
GROUP_TIMEOUT_S = 600


def _deck(ibias):
    text = (HERE / "step.spice").read_text()
    if ibias is None:
        return text
    found = re.findall(r"(?m)^\.param\b.*\bibias=(\S+)", text)
    if len(found) != 1:
        sys.exit(f"node_groups: step.spice sets ibias {len(found)} times, expected once on a .param line")
    return re.sub(r"(?m)^(\.param\b.*\bibias=)\S+", rf"\g<1>{ibias}", text)


def _start(job, deck, core):
    name, netlist, corner, temp, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.spice").write_text(spice.deck(deck, corner, temp, [netlist]))
    log = open(folder / "deck.out", "w")
    process = subprocess.Popen(["taskset", "-c", str(core), "ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return process, log, time.monotonic()


def _result(folder, code):
    output = (folder / "deck.out").read_text()
    found = spice.errors(output)
    if code != 0 or found:
        return f"ngspice failed: {(found or [f'exit {code}'])[0]}"
    figures = spice.values(output)
    missing = [name for name in ("settle_ns", "overshoot_mv") if name not in figures]
    if missing:
        return f"no {', '.join(missing)} printed"
    return figures


def run(jobs, deck, cores):
    """Every job on the first free core, the longest first; returns {(name, corner, temp): figures or message}."""
    waiting = list(jobs)
    running = {}
    results = {}
    try:
        while waiting or running:
            for core in cores:
                if core not in running and waiting:
                    job = waiting.pop(0)
                    running[core] = (job, *_start(job, deck, core))
            time.sleep(1)
            for core, (job, process, log, started) in list(running.items()):
                name, _, corner, temp, folder = job
                limit = FULL_TIMEOUT_S if name == "full_rc" else GROUP_TIMEOUT_S
                code = process.poll()
                if code is None and time.monotonic() - started < limit:
                    continue
                if code is None:
                    process.kill()
                    process.wait()
                    results[name, corner, temp] = f"ran past {limit} s"
                else:
                    results[name, corner, temp] = _result(folder, code)
                log.close()
                del running[core]
                print(f"{name} {corner} {temp:g}: {results[name, corner, temp]}", flush=True)
    finally:
        for _, process, log, _ in running.values():
            process.kill()
            process.wait()
            log.close()
    return results


def table(results, names, command, deck, legend):
    ibias = re.search(r"\bibias=(\S+)", deck)
    analysis = re.search(r"(?m)^tran .*$", deck)
    lines = [f"written by {command}; generated, run the script again rather than editing",
             f"closed-loop step of doc/layout/step.spice ({analysis.group(0) if analysis else 'no tran line'}) "
             f"with ibias={ibias.group(1) if ibias else 'unset'}, settling to 1 mV of the final differential "
             "output after a 1 V step; 'over none' is the settling time minus that of none",
             ""]
    heading = f"{'netlist':<16}"
    for corner, temp in POINTS:
        point = f"{corner} {temp:g} C"
        heading += f" | {point + ' settle ns':>18} {'overshoot mV':>12} {'over none ns':>12}"
    lines.append(heading + " | parasitics kept")

    failures = []
    for name in names:
        row = f"{name:<16}"
        for corner, temp in POINTS:
            figures = results[name, corner, temp]
            reference = results["none", corner, temp]
            if isinstance(figures, str):
                failures.append(f"{name} at {corner} {temp:g} C: {figures}")
                row += f" | {'failed':>18} {'':>12} {'':>12}"
                continue
            added = ""
            if not isinstance(reference, str):
                added = f"{figures['settle_ns'] - reference['settle_ns']:+.3f}"
            row += f" | {figures['settle_ns']:>18.3f} {figures['overshoot_mv']:>12.1f} {added:>12}"
        lines.append(row + f" | {legend[name]}")
    lines += ["", *failures]
    return "\n".join(lines).rstrip() + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="node_groups.py", description=__doc__.split("\n")[0])
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/telescopic_ota.spice"))
    parser.add_argument("--schematic", type=Path, default=Path("netlist/telescopic_ota.spice"))
    parser.add_argument("--ibias", help="bias current that replaces the deck's own, such as 10u")
    parser.add_argument("--cores", default="5,6,7", help="cores for ngspice, one process each (default 5,6,7)")
    parser.add_argument("--work", type=Path, default=Path("build/node_groups"))
    parser.add_argument("--out", type=Path, default=HERE / "node_groups.txt")
    arguments = parser.parse_args(argv)

    deck = _deck(arguments.ibias)
    try:
        extraction = parasitics.read(arguments.extracted)
        groups = parasitics.write_groups(extraction, arguments.work / "groups", arguments.extracted.as_posix())
    except parasitics.ParasiticsError as error:
        sys.exit(f"node_groups: {error}")

    netlists = {"schematic": arguments.schematic.resolve(), **{name: path.resolve() for name, path in groups.items()},
                "full_rc": arguments.extracted.resolve()}
    legend = {"schematic": "none, devices with m= and no junctions", "full_rc": "every net, wires as resistors"}
    for name, nets in parasitics.GROUPS.items():
        legend[name] = "every net, wires shorted" if nets is None else " ".join(nets) or "none, one device per finger"

    jobs = [(name, netlist, corner, temp, arguments.work / f"{name}_{corner}_{temp:g}")
            for name, netlist in netlists.items() for corner, temp in POINTS]
    jobs.sort(key=lambda job: job[0] != "full_rc")
    results = run(jobs, deck, [int(core) for core in arguments.cores.split(",")])

    given = sys.argv[1:] if argv is None else argv
    command = shlex.join(["build/venv/bin/python", "doc/layout/node_groups.py", *given])
    text, failures = table(results, list(netlists), command, deck, legend)
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
