"""Booster loop and recovery models against the benches at tt 27 C, with the node capacitances of the extraction."""

import argparse
import math
import re
import shlex
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import parasitics, raw, spice  # noqa: E402
from polesize.models import booster_loop, booster_recovery  # noqa: E402

SCHEMATIC = ROOT / "netlist/telescopic_ota.spice"
EXTRACTED = ROOT / "build/extracted/telescopic_ota.spice"
LOOP = ROOT / "benches/loop.spice"
MDAC = ROOT / "benches/mdac.spice"
OUTPUT = Path(__file__).with_name("model_check.txt")
CORNER, TEMP = "tt", 27

UGF_TOLERANCE = 0.15
PM_TOLERANCE_DEG = 10.0
RECOVERY_TOLERANCE = 0.20
BAND_V = 5e-3

# mdac bench on the rc netlist at tt 27 C, signoff run with MRPT at 5.5 um
CI_DIP_MV = 750.2
CI_RECOVERY_NS = 9.480

# booster bench figures, the defaults of the command line
BOOSTER_RUN = "benches/booster.py on build/extracted/telescopic_ota.spice, tt 27 C"
BOOSTER_FIGURES = dict(ugf_n_mhz=362.82, ugf_p_mhz=261.11, pm_n_deg=36.362, pm_p_deg=35.588, crossover_mhz=165.31)

TERMINALS = "dgsb"
INTRINSIC = [f"c{row}{column}" for row in "dgs" for column in "dgs"]
OVERLAPS = (("g", "s", "cgso"), ("g", "d", "cgdo"), ("g", "b", "cgbo"), ("d", "b", "capbd"), ("s", "b", "capbs"))
PARAMETERS = ("id", "gm", "gmbs", "gds", *INTRINSIC, *(name for _, _, name in OVERLAPS))


class CheckError(Exception):
    """A run that failed or left no figure that the check needs."""


def booster(kind, side):
    """Device and net names of one booster, as netlist/telescopic_ota.spice writes them."""
    letter = kind[0]
    other = 3 - side
    if kind == "nmos":
        lower, cascode = f"xmni{side}", f"xmnc{side}"
    else:
        lower, cascode = f"xmp{side}", f"xmpc{side}"
    prefix = f"xmb{letter}{side}"
    return dict(kind=kind, side=side, cascode=cascode, lower=lower, shifter=prefix + "s", pair=prefix + "a",
                mirror=prefix + "lb", load=prefix + "la", tail=prefix + "t",
                nodes=dict(c_g=f"g{letter}{side}", c_x=f"x{letter}{side}", c_d=f"d{letter}{side}",
                           c_m=f"m{letter}{side}"),
                other=f"g{letter}{other}")


BOOSTERS = [booster(kind, side) for kind in ("nmos", "pmos") for side in (1, 2)]


def transistors(path):
    """Drain, gate, source and body nets and the model of every transistor of the cell."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0].lower() == "x" and "fet" in words[5]:
            found[words[0].lower()] = (tuple(net.lower() for net in words[1:5]), words[5])
    return found


# operating point

def operating_point(devices, names, folder):
    """Op point of the schematic in the amplify-phase set-up of the loop bench, PARAMETERS of each device named."""
    lines = ["op"]
    for name in names:
        model = devices[name][1]
        for parameter in PARAMETERS:
            lines.append(f"let {name}_{parameter} = @m.xdut.{name}.m{model}[{parameter}]")
            lines.append(f"print {name}_{parameter}")
    control = ".control\n" + "\n".join(lines) + "\n.endc"
    bench = LOOP.read_text()
    text, count = re.subn(r"(?s)\.control\n.*?\.endc", lambda _: control, bench)
    if count != 1:
        raise CheckError(f"{LOOP} has {count} control blocks, not one")
    output = spice.run(spice.deck(text, CORNER, TEMP, [SCHEMATIC]), Path(folder) / "op")
    printed = spice.values(output)
    values = {}
    for name in names:
        for parameter in PARAMETERS:
            key = f"{name}_{parameter}"
            if key not in printed:
                raise CheckError(f"the op run printed no {key}")
            values[name, parameter] = printed[key]
    return values


def capacitance_matrix(values, name):
    """Maxwell matrix of one device over d, g, s, b, the intrinsic part from BSIM4 and overlaps and junctions added."""
    matrix = np.zeros((4, 4))
    for row in "dgs":
        for column in "dgs":
            matrix[TERMINALS.index(row), TERMINALS.index(column)] = values[name, f"c{row}{column}"]
    for first, second, parameter in OVERLAPS:
        i, j = TERMINALS.index(first), TERMINALS.index(second)
        capacitance = values[name, parameter]
        matrix[i, i] += capacitance
        matrix[j, j] += capacitance
        matrix[i, j] -= capacitance
        matrix[j, i] -= capacitance
    return matrix


def device_capacitance(devices, values, net):
    """Capacitance of NET to every other net, each device's share, with its other terminals held still."""
    shares = {}
    for name, (nets, _) in devices.items():
        on_net = [index for index, node in enumerate(nets) if node == net]
        if on_net:
            matrix = capacitance_matrix(values, name)
            shares[name] = float(matrix[np.ix_(on_net, on_net)].sum())
    return shares


# booster loop

def gate_source(values, cascode):
    """Gate-source capacitance of the cascode, intrinsic and overlap, as the gate sees it."""
    return -values[cascode, "cgs"] + values[cascode, "cgso"]


def loop_inputs(unit, values, capacitances):
    def take(role, parameter):
        return abs(values[unit[role], parameter])

    return dict(gm2=take("cascode", "gm"), gmb2=take("cascode", "gmbs"), gds2=take("cascode", "gds"),
                gds1=take("lower", "gds"), gm_shift=take("shifter", "gm"), gm_pair=take("pair", "gm"),
                gm_mirror=take("mirror", "gm"), g_out=take("pair", "gds") + take("load", "gds"),
                c_gs=gate_source(values, unit["cascode"]),
                **{role: capacitances[role]["input"] for role in unit["nodes"]})


def node_capacitances(unit, devices, values, extraction):
    found = {}
    bridge = gate_source(values, unit["cascode"])
    for role, net in unit["nodes"].items():
        shares = device_capacitance(devices, values, net)
        wiring = extraction.nets[net]
        found[role] = dict(net=net, shares=shares, device=sum(shares.values()), wiring=wiring.total,
                           other=wiring.couplings.get(unit["other"], 0.0))
        found[role]["total"] = found[role]["device"] + found[role]["wiring"]

        # c_gs leaves both ends, so c_x + c_gs is still the source's total with the gate held
        found[role]["input"] = found[role]["total"] - (bridge if role in ("c_g", "c_x") else 0.0)
    return found


# recovery

def crossing(time_s, wave, level, rising=True, last=True):
    above = wave >= level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if not len(steps):
        raise CheckError(f"the waveform never crosses {level}")
    index = steps[-1] if last else steps[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


def mdac_run(folder):
    """The mdac bench on the rc netlist, its printed figures and the booster outputs from its raw file."""
    run_folder = Path(folder) / "mdac"
    output = spice.run(spice.deck(MDAC.read_text(), CORNER, TEMP, [EXTRACTED]), run_folder, timeout_s=1200)
    printed = spice.values(output)
    missing = {"booster_dip_mv", "booster_recovery_ns"} - printed.keys()
    if missing:
        raise CheckError(f"the mdac bench printed no {', '.join(sorted(missing))}")
    try:
        plot = raw.read(run_folder / "mdac.raw")[-1]
        time_s = plot["time"].real
        waves = {net: plot[f"xdut.{net}"].real for net in ("gn1", "gn2", "gp1", "gp2")}
        phi2 = plot["phi2"].real
    except (raw.RawError, KeyError) as error:
        raise CheckError(f"mdac raw file: {error}") from None
    return printed, time_s, waves, phi2


def recovery_figures(time_s, waves, phi2):
    """Largest move of each booster output from its settled level, when it comes, and when the output is back
    within the band for good, all from the phi2 edge."""
    edge = crossing(time_s, phi2, 0.9)
    after = time_s >= edge
    end = time_s[-1] - 0.1e-9
    found = {}
    for net, wave in waves.items():
        distance = np.abs(wave - float(np.interp(end, time_s, wave)))
        farthest = int(np.flatnonzero(after)[np.argmax(distance[after])])
        back = crossing(time_s[after], distance[after], BAND_V, rising=False)
        found[net] = dict(move=distance[farthest], farthest=time_s[farthest] - edge, back=back - edge)
    return found


def within(model, bench, tolerance, relative=True):
    if bench is None:
        return "no bench figure"
    gap = model / bench - 1 if relative else model - bench
    ok = abs(gap) <= tolerance
    shown = f"{100 * gap:+.1f} %" if relative else f"{gap:+.1f} deg"
    return f"{shown}, {'within' if ok else 'outside'} {100 * tolerance if relative else tolerance:.0f}" + \
        (" %" if relative else " deg")


def report(arguments, folder):
    lines = []
    started = time.monotonic()

    devices = transistors(SCHEMATIC)
    extraction = parasitics.read(EXTRACTED)
    nets = {net for unit in BOOSTERS for net in unit["nodes"].values()}
    names = sorted({name for name, (terminals, _) in devices.items() if nets & set(terminals)}
                   | {unit[role] for unit in BOOSTERS for role in ("tail", "lower")})
    values = operating_point(devices, names, folder)

    # small-signal inputs
    lines.append(f"operating point of {SCHEMATIC.relative_to(ROOT)} in the set-up of {LOOP.relative_to(ROOT)}, "
                 f"{CORNER} {TEMP} C")
    lines.append("")
    lines.append(f"{'device':<10} {'role':<9} {'id uA':>8} {'gm mS':>8} {'gmbs mS':>8} {'gds uS':>8}")
    loops = {}
    capacitances = {}
    for unit in BOOSTERS:
        for role in ("cascode", "lower", "shifter", "pair", "mirror", "load", "tail"):
            name = unit[role]
            lines.append(f"{name:<10} {role:<9} {abs(values[name, 'id']) * 1e6:>8.2f} "
                         f"{abs(values[name, 'gm']) * 1e3:>8.4f} {abs(values[name, 'gmbs']) * 1e3:>8.4f} "
                         f"{abs(values[name, 'gds']) * 1e6:>8.2f}")
        capacitances[unit["kind"], unit["side"]] = node_capacitances(unit, devices, values, extraction)
    lines.append("")

    # node capacitances
    lines.append(f"node capacitances in fF, wiring from {EXTRACTED.relative_to(ROOT)} (total to every other net)")
    lines.append("")
    lines.append(f"{'net':<5} {'input':<5} {'device':>7} {'wiring':>7} {'to other':>8} {'total':>7} {'model':>7}  "
                 f"devices")
    for unit in BOOSTERS:
        for role, found in capacitances[unit["kind"], unit["side"]].items():
            shares = ", ".join(f"{name} {share * 1e15:.1f}" for name, share in found["shares"].items())
            other = f"{found['other'] * 1e15:>8.1f}" if role == "c_g" else f"{'':>8}"
            lines.append(f"{found['net']:<5} {role:<5} {found['device'] * 1e15:>7.1f} {found['wiring'] * 1e15:>7.1f} "
                         f"{other} {found['total'] * 1e15:>7.1f} {found['input'] * 1e15:>7.1f}  {shares}")
    lines.append("")
    lines.append("'to other' is the share of the wiring that couples the output to the other side's booster output,")
    lines.append("counted once like every other coupling. 'model' is the input to the loop model, which takes the")
    lines.append("cascode's gate-source capacitance c_gs out of c_g and c_x and places it between them.")
    lines.append("")

    # cascode gate-source capacitance
    lines.append("cascode gate-source capacitance in fF, BSIM4 op values of the kit's subcircuit (one BSIM4 instance)")
    lines.append("")
    lines.append(f"{'device':<8} {'-cgs':>6} {'cgso':>6} {'c_gs':>6} {'-csg':>6}  {'gate':>6} {'c_g':>6}  follower")
    for unit in BOOSTERS:
        cascode = unit["cascode"]
        found = capacitances[unit["kind"], unit["side"]]["c_g"]
        bridge = gate_source(values, cascode)
        gate = found["shares"][cascode]
        unit_inputs = loop_inputs(unit, values, capacitances[unit["kind"], unit["side"]])
        follower = unit_inputs["gm2"] / (unit_inputs["gm2"] + unit_inputs["gmb2"] + unit_inputs["gds1"]
                                         + unit_inputs["gds2"])
        lines.append(f"{cascode:<8} {-values[cascode, 'cgs'] * 1e15:>6.1f} {values[cascode, 'cgso'] * 1e15:>6.1f} "
                     f"{bridge * 1e15:>6.1f} {-values[cascode, 'csg'] * 1e15:>6.1f}  {gate * 1e15:>6.1f} "
                     f"{found['input'] * 1e15:>6.1f}  {follower:8.3f}")
    lines.append("")
    lines.append("c_gs is -cgs + cgso, the gate row of the charge matrix, and cgso is the instance's overlap value")
    lines.append("at the op, with the bias-dependent part (cgsl) of the pfet models. The matrix is not symmetric.")
    lines.append("The source row (-csg + cgso) is smaller, since the source holds only its partition share of the")
    lines.append("channel charge (xpart = 0 in the kit's models). 'gate' is the cascode's whole share of the")
    lines.append("output node, and follower is gm2/(gm2 + gmb2 + gds1 + gds2).")
    lines.append("")

    # loop model
    lines.append(f"{'booster':<8} {'gm2 mS':>7} {'gmb2 mS':>7} {'gds2 uS':>7} {'gds1 uS':>7} {'shift mS':>8} "
                 f"{'pair mS':>7} {'mirror mS':>9} {'g_out uS':>8} {'c_gs fF':>7}")
    for unit in BOOSTERS:
        inputs = loop_inputs(unit, values, capacitances[unit["kind"], unit["side"]])
        lines.append(f"{unit['kind'][0]}{unit['side']:<7} {inputs['gm2'] * 1e3:>7.3f} {inputs['gmb2'] * 1e3:>7.3f} "
                     f"{inputs['gds2'] * 1e6:>7.1f} {inputs['gds1'] * 1e6:>7.1f} {inputs['gm_shift'] * 1e3:>8.3f} "
                     f"{inputs['gm_pair'] * 1e3:>7.3f} {inputs['gm_mirror'] * 1e3:>9.3f} {inputs['g_out'] * 1e6:>8.2f} "
                     f"{inputs['c_gs'] * 1e15:>7.1f}")
        loops[unit["kind"], unit["side"]] = (inputs, booster_loop.loop(**inputs))
    lines.append("")
    lines.append(f"{'booster':<8} {'T0':>6} {'ugf MHz':>8} {'second MHz':>10} {'at':<15} {'pm deg':>6}  "
                 f"poles MHz, zero MHz")
    for (kind, side), (_, result) in loops.items():
        poles = ", ".join(f"{node} {pole / 2 / math.pi / 1e6:.0f}" for pole, node in result.poles)
        lines.append(f"{kind[0]}{side:<7} {result.dc_gain:>6.1f} {result.unity_gain / 2 / math.pi / 1e6:>8.1f} "
                     f"{result.second_pole / 2 / math.pi / 1e6:>10.0f} {result.second_node:<15} "
                     f"{result.phase_margin:>6.1f}  {poles}, zero {result.zero / 2 / math.pi / 1e6:.0f}, "
                     f"follower zero {result.follower_zero / 2 / math.pi / 1e6:.0f}")
    lines.append("")

    # against the booster bench
    bench = {name: getattr(arguments, name) for name in BOOSTER_FIGURES}
    lines.append(f"side 1 against the booster bench, {arguments.bench_run}")
    lines.append("")
    lines.append(f"{'figure':<12} {'model':>8} {'bench':>8}  result")
    for kind, letter in (("nmos", "n"), ("pmos", "p")):
        result = loops[kind, 1][1]
        ugf = result.unity_gain / 2 / math.pi / 1e6
        lines.append(f"ugf_{letter}_mhz    {ugf:>8.1f} {bench[f'ugf_{letter}_mhz']:>8.1f}  "
                     f"{within(ugf, bench[f'ugf_{letter}_mhz'], UGF_TOLERANCE)}")
        lines.append(f"pm_{letter}_deg     {result.phase_margin:>8.1f} {bench[f'pm_{letter}_deg']:>8.1f}  "
                     f"{within(result.phase_margin, bench[f'pm_{letter}_deg'], PM_TOLERANCE_DEG, relative=False)}")
        lines.append(f"ugf_{letter}_ratio  {ugf / bench['crossover_mhz']:>8.2f} "
                     f"{bench[f'ugf_{letter}_mhz'] / bench['crossover_mhz']:>8.2f}  "
                     f"over the bench's main crossover, {bench['crossover_mhz']:.1f} MHz")
    lines.append("")

    # three ways of counting the gate-source capacitance
    lines.append("side 1 with c_gs counted three ways: whole in c_g, c_g less follower gain times c_gs, and bridged")
    lines.append("")
    lines.append(f"{'booster':<8} {'count':<10} {'c_g fF':>7} {'ugf MHz':>8} {'pm deg':>6} {'second MHz':>10}  at")
    for kind in ("nmos", "pmos"):
        inputs, bridged = loops[kind, 1]
        follower = inputs["gm2"] / (inputs["gm2"] + inputs["gmb2"] + inputs["gds1"] + inputs["gds2"])
        # the first two hold the source's end of c_gs still, as the model did before the bridge
        source = inputs["c_x"] + inputs["c_gs"]
        counts = (("whole", dict(inputs, c_g=inputs["c_g"] + inputs["c_gs"], c_x=source, c_gs=0.0)),
                  ("follower", dict(inputs, c_g=inputs["c_g"] + (1 - follower) * inputs["c_gs"], c_x=source,
                                    c_gs=0.0)),
                  ("bridged", inputs))
        for name, counted in counts:
            result = bridged if name == "bridged" else booster_loop.loop(**counted)
            lines.append(f"{kind[0]}1       {name:<10} {counted['c_g'] * 1e15:>7.1f} "
                         f"{result.unity_gain / 2 / math.pi / 1e6:>8.1f} {result.phase_margin:>6.1f} "
                         f"{result.second_pole / 2 / math.pi / 1e6:>10.0f}  {result.second_node}")
    lines.append("")

    # recovery against the mdac bench
    printed, time_s, waves, phi2 = mdac_run(folder)
    figures = recovery_figures(time_s, waves, phi2)
    net = max(("gn1", "gn2"), key=lambda name: figures[name]["move"])
    side = int(net[-1])
    unit = next(unit for unit in BOOSTERS if unit["kind"] == "nmos" and unit["side"] == side)
    inputs, result = loops["nmos", side]
    current = abs(values[unit["tail"], "id"])
    delay = figures[net]["farthest"]
    lines.append(f"mdac bench on {EXTRACTED.relative_to(ROOT)} at {CORNER} {TEMP} C, this run against signoff run")
    lines.append("")
    lines.append(f"booster_dip_mv       {printed['booster_dip_mv']:8.1f} {CI_DIP_MV:8.1f}")
    lines.append(f"booster_recovery_ns  {printed['booster_recovery_ns']:8.3f} {CI_RECOVERY_NS:8.3f}")
    lines.append("")
    lines.append(f"{'output':<6} {'move mV':>7} {'at ns':>7} {'back ns':>8}  (times from the phi2 edge)")
    for name, found in figures.items():
        lines.append(f"{name:<6} {found['move'] * 1e3:>7.1f} {found['farthest'] * 1e9:>7.3f} "
                     f"{found['back'] * 1e9:>8.3f}")
    lines.append("")
    # the whole gate node slews, because a large dip leaves the cascode source behind
    node = inputs["c_g"] + inputs["c_gs"]
    lines.append(f"recovery model for n{side}, the nmos output with the larger move: excursion {CI_DIP_MV:.1f} mV, "
                 f"tail current {unit['tail']} {current * 1e6:.2f} uA,")
    lines.append(f"c_g + c_gs {node * 1e15:.1f} fF, ugf {result.unity_gain / 2 / math.pi / 1e6:.1f} MHz, "
                 f"band {BAND_V * 1e3:.0f} mV, delay {delay * 1e9:.3f} ns (lowest point of {net} after the edge)")
    slew = booster_recovery.slew_rate(current, node)
    start = booster_recovery.linear_start(current, node, result.unity_gain)
    recovery = booster_recovery.recovery_time(CI_DIP_MV * 1e-3, current, node, result.unity_gain,
                                              band=BAND_V, delay=delay)
    lines.append(f"slew rate {slew / 1e9:.3f} V/ns, linear below {start * 1e3:.1f} mV")
    lines.append("")
    last = max(figures, key=lambda name: figures[name]["back"])
    lines.append(f"{'figure':<28} {'model':>8} {'bench':>8}  result")
    lines.append(f"{'booster_recovery_ns (ci)':<28} {recovery * 1e9:>8.3f} {CI_RECOVERY_NS:>8.3f}  "
                 f"{within(recovery, CI_RECOVERY_NS * 1e-9, RECOVERY_TOLERANCE)}")
    lines.append(f"{net + ' back within the band':<28} {recovery * 1e9:>8.3f} {figures[net]['back'] * 1e9:>8.3f}  "
                 f"{within(recovery, figures[net]['back'], RECOVERY_TOLERANCE)}")
    lines.append(f"{net + ' return from its lowest':<28} {(recovery - delay) * 1e9:>8.3f} "
                 f"{(figures[net]['back'] - delay) * 1e9:>8.3f}  "
                 f"{within(recovery - delay, figures[net]['back'] - delay, RECOVERY_TOLERANCE)}")
    lines.append("")
    lines.append(f"booster_recovery_ns is set by {last}, the last output back within the band.")
    return lines, time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for name, value in BOOSTER_FIGURES.items():
        parser.add_argument(f"--{name.replace('_', '-')}", type=float, default=value,
                            help=f"booster bench figure (default {value}, from {BOOSTER_RUN})")
    parser.add_argument("--bench-run", default=BOOSTER_RUN, help="the booster bench run the figures come from")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/decks/model_check")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    if not EXTRACTED.exists():
        sys.exit(f"model_check: no {EXTRACTED.relative_to(ROOT)}; run make layout and signoff extract first")
    try:
        lines, seconds = report(arguments, arguments.folder)
    except (CheckError, spice.SpiceError, parasitics.ParasiticsError) as error:
        sys.exit(f"model_check: {error}")
    command = shlex.join(["build/venv/bin/python", "doc/boosters/model_check.py", *sys.argv[1:]])
    text = "\n".join([f"written by doc/boosters/model_check.py ({command})", ""] + lines) + "\n"
    arguments.out.write_text(text)
    print(text, end="")
    print(f"run time {seconds:.0f} s")


if __name__ == "__main__":
    main()
