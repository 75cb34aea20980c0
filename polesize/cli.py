"""Command line of polesize."""

import argparse
import os
import sys
from pathlib import Path

from . import netlist, sizes, spice, twopass


def _netlist(arguments):
    try:
        design = sizes.read(arguments.sizes)
    except sizes.SizesError as error:
        print(f"polesize netlist: {error}", file=sys.stderr)
        return 1
    for path in netlist.write(design, arguments.spice, arguments.tcl):
        print(f"wrote {path}")
    return 0


def _deck(arguments):
    try:
        text = arguments.deck.read_text()
        folder = arguments.folder or f"build/decks/{arguments.deck.stem}_{arguments.corner}_{arguments.temp:g}"
        output = spice.run(spice.deck(text, arguments.corner, arguments.temp, arguments.include), folder)
    except (OSError, spice.SpiceError) as error:
        print(f"polesize deck: {error}", file=sys.stderr)
        return 1
    found = spice.values(output)
    if not found:
        print(f"polesize deck: {arguments.deck} printed no 'name = number' line", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def _bench(arguments):
    try:
        names = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir")}
    except KeyError as missing:
        print(f"polesize bench: {missing.args[0]} is not set; signoff runs this command", file=sys.stderr)
        return 1
    try:
        figures = twopass.run(arguments.deck, names["header"], names["netlist"], Path(names["dir"]) / "twopass", arguments.cell)
    except (OSError, twopass.BenchError) as error:
        print(f"polesize bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="polesize", description="Sizing of pipeline-stage residue amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the SPICE and Tcl views of a sizes file")
    command.add_argument("sizes", help="sizes file, such as design/telescopic_ota/sizes.toml")
    command.add_argument("--spice", required=True, help="SPICE subcircuit to write")
    command.add_argument("--tcl", required=True, help="Tcl device list for the layout script")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("deck", help="run an ngspice deck on the kit's models at one corner")
    command.add_argument("deck", type=Path, help="deck with a title line; its own .lib, .include and .temp lines are dropped")
    command.add_argument("--corner", default="tt", choices=spice.CORNERS)
    command.add_argument("--temp", type=float, default=27.0)
    command.add_argument("--include", action="append", default=[], help="file to include, such as the block's netlist")
    command.add_argument("--folder", help="run folder (default under build/decks)")
    command.set_defaults(run=_deck)

    command = commands.add_parser("bench", help="run a bench on signoff's extracted netlist, started from its shorted-wire operating point")
    command.add_argument("deck", type=Path, help="bench deck that instantiates the cell")
    command.add_argument("--cell", required=True, help="cell that the deck instantiates")
    command.set_defaults(run=_bench)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
