"""Command line of polesize."""

import argparse
import os
import sys
from pathlib import Path

from . import gmid, montecarlo, netlist, parasitics, sizes, spec, spice, sweep


def _netlist(arguments):
    try:
        design = sizes.read(arguments.sizes)
    except sizes.SizesError as error:
        print(f"polesize netlist: {error}", file=sys.stderr)
        return 1
    try:
        written = netlist.write(design, arguments.spice, arguments.tcl)
    except netlist.NetlistError as error:
        print(f"polesize netlist: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def _run_deck(arguments, command):
    """Figures printed by the deck, or None after a one-line error."""
    try:
        stage = spec.read(arguments.spec)
    except spec.SpecError as error:
        print(f"polesize {command}: {error}", file=sys.stderr)
        return None
    low, high = min(stage.temperatures), max(stage.temperatures)
    if not low <= arguments.temp <= high:
        print(f"polesize {command}: --temp {arguments.temp:g} C is outside {low:g} to {high:g} C, the temperatures "
              f"of {arguments.spec}", file=sys.stderr)
        return None

    try:
        text = arguments.deck.read_text()
        folder = arguments.folder or f"build/decks/{arguments.deck.stem}_{arguments.corner}_{arguments.temp:g}"
        output = spice.run(spice.deck(text, arguments.corner, arguments.temp, arguments.include), folder)
    except (OSError, spice.SpiceError) as error:
        print(f"polesize {command}: {error}", file=sys.stderr)
        return None
    found = spice.values(output)
    if not found:
        print(f"polesize {command}: {arguments.deck} printed no 'name = number' line", file=sys.stderr)
        return None
    return stage, found


def _deck(arguments):
    ran = _run_deck(arguments, "deck")
    if ran is None:
        return 1
    for name, value in ran[1].items():
        print(f"{name} = {value:.6g}")
    return 0


def _step(arguments):
    ran = _run_deck(arguments, "step")
    if ran is None:
        return 1
    stage, found = ran
    missing = [name for name in ("settle_ns", "overshoot_mv") if name not in found]
    if missing:
        print(f"polesize step: {arguments.deck} printed no {' or '.join(missing)}", file=sys.stderr)
        return 1
    try:
        row = stage.limits.row("settling")
    except spec.SpecError as error:
        print(f"polesize step: {error}", file=sys.stderr)
        return 1
    if row.max is None or row.unit != "ns":
        print(f"polesize step: {stage.limits.path}: the settling row holds no maximum in ns", file=sys.stderr)
        return 1
    verdict = "within" if found["settle_ns"] <= row.max else "above"
    print(f"{arguments.corner} {arguments.temp:g} C: settle_ns {found['settle_ns']:.2f} ns against the settling limit "
          f"of {row.max:g} ns ({verdict}), overshoot_mv {found['overshoot_mv']:.1f} mV")
    return 0


def _gmid(arguments):
    try:
        stage = spec.read(arguments.spec)
        design = sizes.read(arguments.sizes)
    except (spec.SpecError, sizes.SizesError) as error:
        print(f"polesize gmid: {error}", file=sys.stderr)
        return 1
    if design.block != stage.block:
        print(f"polesize gmid: {arguments.sizes} sizes block {design.block}, {arguments.spec} names {stage.block}",
              file=sys.stderr)
        return 1

    points = stage.points()
    if arguments.corner is not None:
        points = [point for point in points if point[0] == arguments.corner]
    if arguments.temp is not None:
        points = [point for point in points if point[1] == arguments.temp]
    if not points:
        asked = [f"corner {arguments.corner}"] if arguments.corner is not None else []
        asked += [f"{arguments.temp:g} C"] if arguments.temp is not None else []
        known = ", ".join(f"{corner} {temp:g} C" for corner, temp in stage.points())
        print(f"polesize gmid: {arguments.spec} has no point at {' and '.join(asked)}; its points are {known}",
              file=sys.stderr)
        return 1

    widths = {"nfet": design.unit["nfet_w"], "pfet": design.unit["pfet_w"]}
    made_by = f"polesize gmid {Path(arguments.spec).as_posix()} --sizes {Path(arguments.sizes).as_posix()}"
    if arguments.jobs is not None and arguments.jobs < 1:
        print(f"polesize gmid: --jobs must be 1 or more, got {arguments.jobs}", file=sys.stderr)
        return 1
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    try:
        written = sweep.build(points, widths, arguments.out, arguments.work, made_by, jobs)
    except (OSError, spice.SpiceError, gmid.GmidError) as error:
        print(f"polesize gmid: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def _plot(arguments):
    from . import plots

    try:
        written = plots.write(arguments.table, arguments.out)
    except (OSError, gmid.GmidError) as error:
        print(f"polesize plot: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def _model_plots(arguments):
    from . import model_plots
    from .models import ModelError

    try:
        stage = spec.read(arguments.spec)
        written = model_plots.write(arguments.out, stage)
    except (OSError, spec.SpecError, ModelError) as error:
        print(f"polesize model-plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def _parasitics(arguments):
    try:
        extraction = parasitics.read(arguments.extracted)
        rows = parasitics.table(extraction, arguments.couplings)
    except parasitics.ParasiticsError as error:
        print(f"polesize parasitics: {error}", file=sys.stderr)
        return 1
    for line in rows:
        print(line)
    return 0


def _node_groups(arguments):
    try:
        extraction = parasitics.read(arguments.extracted)
        written = parasitics.write_groups(extraction, arguments.out, Path(arguments.extracted).as_posix())
    except (OSError, parasitics.ParasiticsError) as error:
        print(f"polesize node-groups: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(f"wrote {path}")
    return 0


def _mc_report(arguments):
    try:
        samples, figures = montecarlo.read(arguments.folder, arguments.figure or montecarlo.FIGURES)
        text = montecarlo.report(samples, figures, arguments.folder.as_posix())
        arguments.out.mkdir(parents=True, exist_ok=True)
        (arguments.out / "mdac_mc_spread.md").write_text(text)
        montecarlo.histograms(samples, figures, arguments.folder.as_posix(), arguments.out / "mdac_mc_histogram.png")
    except (OSError, montecarlo.MonteCarloError) as error:
        print(f"polesize mc-report: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"wrote {arguments.out / 'mdac_mc_spread.md'} and {arguments.out / 'mdac_mc_histogram.png'}")
    return 0


def _deck_options(command):
    command.add_argument("--corner", default="tt", choices=spice.CORNERS)
    command.add_argument("--temp", type=float, default=27.0, help="temperature (C), within those of --spec")
    command.add_argument("--spec", type=Path, default=Path("specs/first_stage.toml"),
                         help="stage specification whose temperatures bound --temp (default specs/first_stage.toml)")
    command.add_argument("--include", action="append", default=[], help="file to include, such as the block's netlist")
    command.add_argument("--folder", help="run folder (default under build/decks)")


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
    _deck_options(command)
    command.set_defaults(run=_deck)

    command = commands.add_parser("step", help="run the closed-loop step probe and print its settling time beside the "
                                  "specification's limit")
    command.add_argument("deck", type=Path, nargs="?", default=Path("doc/layout/step.spice"),
                         help="step deck that prints settle_ns and overshoot_mv (default doc/layout/step.spice)")
    _deck_options(command)
    command.set_defaults(run=_step)

    command = commands.add_parser("spec", help="read and check a stage specification and its limits file")
    command.add_argument("spec", type=Path, help="stage specification, such as specs/first_stage.toml")
    command.set_defaults(run=spec.main_spec)

    command = commands.add_parser("gmid", help="sweep the kit's devices into gm/ID tables, one per corner and temperature")
    command.add_argument("spec", type=Path, help="stage specification that gives the corners and temperatures")
    command.add_argument("--sizes", type=Path, required=True, help="sizes file that gives the unit finger widths")
    command.add_argument("--out", type=Path, default=gmid.DATA, help="folder of the tables (default data/gmid)")
    command.add_argument("--work", type=Path, default=Path("build/gmid/runs"), help="folder of the ngspice runs")
    command.add_argument("--corner", help="only this corner of the specification")
    command.add_argument("--temp", type=float, help="only this temperature of the specification (C)")
    command.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores allowed)")
    command.set_defaults(run=_gmid)

    command = commands.add_parser("plot", help="draw the gm/ID charts of a table as PNG")
    command.add_argument("table", type=Path, help="table, such as data/gmid/tt_27.npz")
    command.add_argument("--out", type=Path, default=Path("doc/figures"), help="folder of the charts")
    command.set_defaults(run=_plot)

    command = commands.add_parser("model-plots", help="draw INL against DC gain and settling time against tail current as PNG")
    command.add_argument("spec", type=Path, help="stage specification that gives Cs, Cf, the reference and the bits after the stage")
    command.add_argument("--out", type=Path, default=Path("doc/figures"), help="folder of the charts")
    command.set_defaults(run=_model_plots)

    command = commands.add_parser("parasitics", help="list the wiring capacitance of every net of an extracted netlist")
    command.add_argument("extracted", type=Path, help="extracted netlist, such as build/extracted/telescopic_ota.spice")
    command.add_argument("--couplings", type=int, default=3, help="couplings listed per net (default 3)")
    command.set_defaults(run=_parasitics)

    command = commands.add_parser("node-groups", help="write the extracted netlist with wires shorted and the "
                                  "parasitics of one group of nets, one file per group")
    command.add_argument("extracted", type=Path, help="extracted netlist, such as build/extracted/telescopic_ota.spice")
    command.add_argument("--out", type=Path, required=True, help="folder of the group netlists")
    command.set_defaults(run=_node_groups)

    command = commands.add_parser("mc-report", help="spread and histograms of the mismatch samples of a bench run")
    command.add_argument("folder", type=Path, help="bench folder of signoff sim, such as "
                         "build/signoff/telescopic_ota.sim.mdac_mc/spec/mdac_mc")
    command.add_argument("--out", type=Path, default=Path("build/mc"), help="folder of the table and chart")
    command.add_argument("--figure", action="append", help="figure to read (default cm_error_mv and offset_mv)")
    command.set_defaults(run=_mc_report)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
