"""Command line of polesize."""

import argparse
import sys

from . import netlist, sizes


def _netlist(arguments):
    try:
        design = sizes.read(arguments.sizes)
    except sizes.SizesError as error:
        print(f"polesize netlist: {error}", file=sys.stderr)
        return 1
    for path in netlist.write(design, arguments.spice, arguments.tcl):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="polesize", description="Sizing of pipeline-stage residue amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the SPICE and Tcl views of a sizes file")
    command.add_argument("sizes", help="sizes file, such as design/telescopic_ota/sizes.toml")
    command.add_argument("--spice", required=True, help="SPICE subcircuit to write")
    command.add_argument("--tcl", required=True, help="Tcl device list for the layout script")
    command.set_defaults(run=_netlist)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
