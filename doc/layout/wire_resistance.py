"""Closed-loop step of the OTA with the wire resistors of some nets shorted, written to wire_resistance.txt.

Run from the checkout as taskset -c N build/venv/bin/python doc/layout/wire_resistance.py. The runs follow one
another on that core, each ngspice process with one thread. Every netlist keeps every wiring capacitor and junction.
"""

import argparse
import shlex
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import parasitics, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
TIMEOUT_S = 900
GROUPS = {
    "supplies": ("vdd", "vss"),
    "boosters": parasitics.BOOSTERS,
    "sensing": ("dn1", "dn2", "dp1", "dp2"),
    "main": ("inp", "inn", "tail", "xn1", "xn2", "xp1", "xp2", "outp", "outn"),
    "bias": ("ibias", "pbias", "vrefn", "vrefp", "xpref", "xr", "cmref"),
    "cmfb": ("cmfb", "c1t_ap", "c1b_ap", "c1t_an", "c1b_an", "c1t_bp", "c1b_bp", "c1t_bn", "c1b_bn",
             "phi1", "phi1_b", "phi2", "phi2_b", "vcm"),
}


def netlist(extraction, shorted, title):
    """The extraction with the pieces of every net in SHORTED joined into one node, and its resistors dropped."""
    def node(name):
        return parasitics.net_of(name) if parasitics.net_of(name) in shorted else name

    lines = [f"* {title}", f".subckt {extraction.cell} {' '.join(extraction.ports)}"]
    for element in extraction.elements:
        nodes = [node(name) for name in element.nodes]
        if element.kind in "rc":
            if nodes[0] != nodes[1]:
                lines.append(f"{element.name} {nodes[0]} {nodes[1]} {element.text}")
            continue
        parameters = [f"{key}={text}" for key, text in element.parameters]
        lines.append(" ".join([element.name, *nodes, element.model, *parameters]))
    lines.append(f".ends {extraction.cell}")
    return "\n".join(lines) + "\n"


def cases(extraction):
    """(name, point, nets shorted, what is kept as resistors) of every run."""
    every = set(extraction.nets)
    unknown = sorted(set().union(*GROUPS.values()) - every)
    if unknown:
        sys.exit(f"wire_resistance: no net {', '.join(unknown)} in {extraction.path}")
    points = (("tt", 27.0), ("ff", 125.0))
    found = []
    for point in points:
        found += [("full_rc", point, set(), "every net"), ("all_shorted", point, every, "no net")]
    for name, nets in GROUPS.items():
        found.append((f"keep_{name}", points[0], every - set(nets), " ".join(nets)))
        found.append((f"short_{name}", points[0], set(nets), f"every net but {' '.join(nets)}"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wire_resistance.py", description=__doc__.split("\n")[0])
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/telescopic_ota.spice"))
    parser.add_argument("--work", type=Path, default=Path("build/wire_resistance"))
    parser.add_argument("--out", type=Path, default=HERE / "wire_resistance.txt")
    arguments = parser.parse_args(argv)

    try:
        extraction = parasitics.read(arguments.extracted)
    except parasitics.ParasiticsError as error:
        sys.exit(f"wire_resistance: {error}")
    deck = (HERE / "step.spice").read_text()
    folder = arguments.work / "netlists"
    folder.mkdir(parents=True, exist_ok=True)

    results = []
    for name, (corner, temp), shorted, kept in cases(extraction):
        path = folder / f"{extraction.cell}_{name}.spice"
        title = f"written by doc/layout/wire_resistance.py from {arguments.extracted}; wires kept on {kept}"
        path.write_text(netlist(extraction, shorted, title))
        started = time.monotonic()
        try:
            output = spice.run(spice.deck(deck, corner, temp, [path]), arguments.work / f"{name}_{corner}_{temp:g}",
                               TIMEOUT_S)
        except spice.SpiceError as error:
            sys.exit(f"wire_resistance: {name} at {corner} {temp:g} C: {error}")
        figures = spice.values(output)
        results.append((name, f"{corner} {temp:g} C", figures["settle_ns"], figures["overshoot_mv"], kept))
        print(f"{name} at {corner} {temp:g} C: settle_ns {figures['settle_ns']:.3f} "
              f"in {time.monotonic() - started:.1f} s", flush=True)

    full = {point: settle for name, point, settle, *_ in results if name == "full_rc"}
    shorted_all = {point: settle for name, point, settle, *_ in results if name == "all_shorted"}
    rows = [f"{name:<16} | {point:<8} | {settle:>9.3f} | {overshoot:>12.1f} | {settle - full[point]:>+12.3f} | "
            f"{settle - shorted_all[point]:>+11.3f} | {kept}"
            for name, point, settle, overshoot, kept in results]

    given = sys.argv[1:] if argv is None else argv
    command = shlex.join(["build/venv/bin/python", "doc/layout/wire_resistance.py", *given])
    lines = [f"written by {command}; generated, run the script again rather than editing",
             f"closed-loop step of doc/layout/step.spice on {arguments.extracted}, settling to 1 mV after a 1 V step; "
             "every capacitor and junction kept, wire resistors only where the last column says",
             "",
             f"{'netlist':<16} | point    | settle ns | overshoot mV | over full ns | over all ns | "
             "wires kept as resistors",
             *rows]
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
