"""Loop gains of the booster loops and of the main loop in the amplify phase, for signoff's booster bench."""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from polesize import raw, spice  # noqa: E402

CELL = "telescopic_ota"
BENCH = ROOT / "benches/booster.spice"
SCHEMATIC = ROOT / "netlist/telescopic_ota.spice"
PROBE_MARK = "* probes\n"
DUT = re.compile(r"(?m)^(xdut .*) telescopic_ota$")

# the two nmos boosters are probed as one antiphase pair, and so are the two pmos boosters
LOOPS = {"n": ("gn1", "gn2"), "p": ("gp1", "gp2")}

# ngspice 45 inverts the port matrices of sp by cofactor expansion, so ten ports took about 17 s for each
# frequency against about 0.01 s for six. Every probe therefore has one series and one shunt port, the main loop's
# on ports 1 and 2
PORTS = 6
FIGURES = ("pm_n_deg", "pm_p_deg", "ugf_n_mhz", "ugf_p_mhz", "crossover_mhz", "pm_main_deg", "ugf_n_ratio",
           "ugf_p_ratio")


class BoosterError(Exception):
    """A netlist that the probe cannot be placed in, or a run that left no figure."""


@dataclass(frozen=True)
class Terminal:
    device: str
    index: int
    piece: str
    model: str
    width: str
    length: str
    fingers: int


@dataclass(frozen=True)
class Branch:
    net: str
    number: int
    piece: str
    terminals: tuple

    @property
    def node(self):
        return f"{self.net}_a{self.number}"

    @property
    def outside(self):
        return f"{self.net}_b{self.number}"


# netlist reading

def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_block(text, cell=CELL):
    """The logical lines, and the index of the cell's .subckt and .ends lines among them."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}(\s|$)", line)]
    if len(starts) != 1:
        raise BoosterError(f"the netlist holds {len(starts)} definitions of cell {cell}, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[end]):
            return lines, start, end
        if re.match(r"(?i)\.subckt\b", lines[end]):
            break
    raise BoosterError(f"cell {cell} has no .ends line")


def on_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def fet(line):
    """Nodes, model, w, l and finger count of a transistor line, or None for any other element."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not any("fet" in word.lower() for word in plain):
        return None
    if len(plain) != 5 or "fet" not in plain[4].lower():
        raise BoosterError(f"transistor line with {len(plain) - 1} nodes, not four: {line.strip()[:80]}")
    settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    try:
        fingers = int(float(settings.get("m", "1"))) * int(float(settings.get("nf", "1")))
        width, length = (f"{float(settings[key]):g}" for key in ("w", "l"))
    except (KeyError, ValueError):
        raise BoosterError(f"transistor line without a readable w, l, m or nf: {line.strip()[:80]}") from None
    return plain[:4], plain[4].lower(), width, length, fingers


def terminals(lines, start, end, net):
    """Drain and source terminals on any piece of the net; gates are left where they are."""
    found = []
    for line in lines[start + 1:end]:
        parts = fet(line)
        if parts is None:
            continue
        nodes, model, width, length, fingers = parts
        for index in (0, 2):
            if on_net(nodes[index], net):
                found.append(Terminal(line.split()[0], index, nodes[index], model, width, length, fingers))
    return found


def net_exists(lines, start, end, net):
    return any(on_net(node, net) for line in lines[start:end] for node in line.split()[1:] if "=" not in node)


def expected_fingers(schematic, net):
    """Fingers of the schematic's output devices on the net, by model, width and length.

    A booster drives its output through two devices, the amplifier device and its load, and the extraction
    splits each into its m fingers, so on the current sizes 1 + 2 = 3 terminals move on every output.
    """
    lines, start, end = cell_block(schematic)
    drivers = terminals(lines, start, end, net)
    if len(drivers) != 2:
        raise BoosterError(f"the schematic has {len(drivers)} drain or source terminals on {net}, not the two of a "
                           f"booster output")
    return fingers(drivers)


def fingers(found):
    counted = Counter()
    for term in found:
        counted[term.model, term.width, term.length] += term.fingers
    return counted


def place_probe(netlist, schematic, nets):
    """The netlist with the output terminals of each booster moved onto new pins, and its branches.

    Fingers on different pieces of the net get one branch each, so the wiring between the pieces stays.
    """
    lines, start, end = cell_block(netlist)
    moved = {}
    branches = []
    for net in nets:
        if not net_exists(lines, start, end, net):
            raise BoosterError(f"cell {CELL} has no net {net}")
        found = terminals(lines, start, end, net)
        if not found:
            raise BoosterError(f"net {net} carries no drain or source terminal; its booster devices are missing")
        expected, counted = expected_fingers(schematic, net), fingers(found)
        if counted != expected:
            raise BoosterError(f"{net}: {sum(counted.values())} drain or source terminals found "
                               f"({describe(counted)}), the schematic's two output devices have "
                               f"{sum(expected.values())} fingers ({describe(expected)})")
        pieces = sorted({term.piece for term in found})
        for number, piece in enumerate(pieces):
            branch = Branch(net, number, piece, tuple(term for term in found if term.piece == piece))
            branches.append(branch)
            for term in branch.terminals:
                moved[term.device, term.index] = branch.node

    pins = lines[start].split()
    for branch in branches:
        if branch.piece.lower() in (pin.lower() for pin in pins[2:]):
            raise BoosterError(f"{branch.piece} is a pin of cell {CELL}")
    pins += [name for branch in branches for name in (branch.node, branch.piece)]

    out = list(lines)
    out[start] = " ".join(pins)
    for index in range(start + 1, end):
        words = out[index].split()
        if words and any((words[0], position) in moved for position in (0, 2)):
            for position in (0, 2):
                if (words[0], position) in moved:
                    words[position + 1] = moved[words[0], position]
            out[index] = " ".join(words)
    return "\n".join(out), branches


def describe(counted):
    return ", ".join(f"{count} {model} w={width} l={length}"
                     for (model, width, length), count in sorted(counted.items()))


# probe elements

def probe_lines(name, port, sides, shunt=(0, 0)):
    """A tian probe driven in antiphase, from one series port and one shunt port.

    sides holds the p and the n side, each a list of (b, a, label) for a branch from the rest of the net (b) to the
    moved terminals (a). Every p branch carries +1/2 of the series port's voltage and every n branch -1/2, and the
    port takes back the same shares of their currents. The shunt port lies between one piece of each side
    through 1 F, so the operating point stays as it was. Another piece moved the margins by less than 0.1 deg
    (doc/benches/booster_study.py shunt), and current-controlled sources that split the shunt current over all
    pieces made the operating point fail at tt 27 C.
    """
    lines = [f"vser_{name} ser_{name} 0 dc 0 portnum {port} z0=50"]
    for sign, branches in zip((1, -1), sides):
        for b, a, label in branches:
            lines.append(f"eser_{label} {b} mid_{label} ser_{name} 0 {sign * 0.5:g}")
            lines.append(f"vamp_{label} mid_{label} {a} dc 0")
            lines.append(f"fser_{label} ser_{name} 0 vamp_{label} {-sign * 0.5:g}")
    piece_p, piece_n = (side[index][0] for side, index in zip(sides, shunt))
    lines += [f"vsh_{name} sh_{name} {piece_n} dc 0 portnum {port + 1} z0=50", f"csh_{name} sh_{name} {piece_p} 1"]
    return lines


def probes(branches, shunts=None):
    """Pins for the cell instance and the lines of the three probes."""
    pins = [name for branch in branches for name in (branch.node, branch.outside)]
    lines = probe_lines("main", 1, [[("loadp", "outp", "outp")], [("loadn", "outn", "outn")]])
    for port, (kind, nets) in zip((3, 5), LOOPS.items()):
        sides = [[(branch.outside, branch.node, branch.node) for branch in branches if branch.net == net]
                 for net in nets]
        lines += probe_lines(kind, port, sides, (shunts or {}).get(kind, (0, 0)))
    return pins, lines


def write_deck(bench, header, cells, pins, lines):
    if PROBE_MARK not in bench:
        raise BoosterError(f"the bench lacks its mark {PROBE_MARK.strip()!r}")
    dut = DUT.search(bench)
    if dut is None:
        raise BoosterError("the bench has no line 'xdut ... telescopic_ota'")
    text = bench[:dut.start()] + f"{dut.group(1)} {' '.join(pins)} telescopic_ota" + bench[dut.end():]
    text = text.replace(PROBE_MARK, PROBE_MARK + "\n".join(lines) + "\n")
    # the header comes after the bench's own .param line, so its vdd wins
    includes = f'.include "{cells}"\n.include "{header}"\n'
    return text.replace(".control\n", includes + ".control\n", 1)


# loop gain

def admittances(path):
    plots = [plot for plot in raw.read(path) if any(name.startswith("y_") for name in plot.names)]
    if not plots:
        raise BoosterError(f"{path}: no sp plot")
    plot = plots[-1]
    count = sum(1 for name in plot.names if re.fullmatch(r"y_\d+_1", name))
    if count != PORTS:
        raise BoosterError(f"{path}: {count} ports, not {PORTS}")
    frequency = plot["frequency"].real
    matrix = np.empty((len(frequency), count, count), dtype=complex)
    try:
        for row in range(count):
            for column in range(count):
                matrix[:, row, column] = plot[f"y_{row + 1}_{column + 1}"]
    except KeyError as error:
        raise BoosterError(f"{path}: {error.args[0]}") from None
    return frequency, matrix


def tian(matrix, probe):
    """Loop gain at one probe, as in loop.spice, with the other probes' loops closed and their shunt ports open.

    The series port reads half the differential current of its branches, and the shunt port the differential
    voltage of its pieces.
    """
    series = 2 * probe
    shunts = [1, 3, 5]
    y_sh = matrix[:, series, shunts]
    y_hs = matrix[:, shunts, series]
    y_hh = matrix[:, shunts][:, :, shunts]
    own = shunts.index(series + 1)

    # voltage run: 1 V on the series port, shunt ports open
    vb = -np.linalg.solve(y_hh, y_hs[..., None])[:, own, 0]
    tv = (1 - vb) / vb

    # current run: series port shorted, 1/2 A through the shunt port
    drive = np.zeros((len(matrix), len(shunts), 1))
    drive[:, own] = 0.5
    gap = 2 * np.einsum("fh,fh->f", y_sh, np.linalg.solve(y_hh, drive)[..., 0])
    ti = -gap / (gap + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(frequency, loop, name):
    """First fall of |T| through 1 and 180 deg plus the phase there, by log-frequency interpolation."""
    level = 20 * np.log10(np.abs(loop))
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if not np.all(np.isfinite(level)) or not len(falls):
        raise BoosterError(f"the {name} loop gain never falls through 1 in the sweep")
    index = falls[0]
    share = level[index] / (level[index] - level[index + 1])
    x = np.log10(frequency[index:index + 2])
    hertz = 10 ** (x[0] + share * (x[1] - x[0]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return hertz, 180 + phase[index] + share * (phase[index + 1] - phase[index])


def figures(frequency, matrix):
    if len(frequency) < 2 or not np.all(np.isfinite(matrix)):
        raise BoosterError("the sp analysis left no finite admittances")
    try:
        gains = {name: tian(matrix, probe) for probe, name in enumerate(("main", *LOOPS))}
    except np.linalg.LinAlgError:
        raise BoosterError("the admittances of the shunt ports are singular") from None
    found = {}
    for kind in LOOPS:
        hertz, found[f"pm_{kind}_deg"] = crossover(frequency, gains[kind], f"{kind}mos booster")
        found[f"ugf_{kind}_mhz"] = hertz / 1e6
    hertz, found["pm_main_deg"] = crossover(frequency, gains["main"], "main")
    found["crossover_mhz"] = hertz / 1e6
    for kind in LOOPS:
        found[f"ugf_{kind}_ratio"] = found[f"ugf_{kind}_mhz"] / found["crossover_mhz"]
    return found


# start from the schematic

PIN = re.compile(r"^(g[np][12])_a\d+$")
SUPPLIES = ("vdd", "vss", "0")


def start_levels(schematic, header, folder, bench):
    """Node voltages of the same bench on the schematic, by net, from one operating point."""
    cells, branches = place_probe(schematic, schematic, [net for pair in LOOPS.values() for net in pair])
    (folder / "schematic.spice").write_text(cells + "\n")
    pins, lines = probes(branches)
    text = write_deck(bench, header, (folder / "schematic.spice").resolve(), pins, lines)
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    text = text[:control.start()] + ".control\noptran 1 1 1 1n 2n 0\nop\nwrite start.raw all\n.endc\n" + text[control.end():]
    (folder / "start.sp").write_text(text)
    run_ngspice(folder, "start")
    try:
        plot = raw.read(folder / "start.raw")[0]
    except (raw.RawError, IndexError) as error:
        raise BoosterError(f"{folder / 'start.raw'}: no operating point ({error})") from None
    levels = {}
    for name in plot.names:
        found = re.fullmatch(r"v\((.+)\)", name.lower()) or re.fullmatch(r"([^#()]+)", name.lower())
        if found:
            levels[found.group(1)] = float(np.real(plot[name][0]))

    # a port of the cell has its level on the node that the instance connects it to
    lines, start, _ = cell_block(cells)
    outside = DUT.search(text).group(1).split()[1:]
    for port, node in zip(lines[start].split()[2:], outside):
        if node.lower() in levels:
            levels.setdefault(f"xdut.{port.lower()}", levels[node.lower()])
    return levels


def nodesets(probed, levels):
    """.nodeset lines that start every piece of every signal net of the probed cell, and the probe pins, at the
    schematic's level of that net."""
    lines, start, end = cell_block(probed)
    nodes = set(lines[start].split()[2:])
    for line in lines[start + 1:end]:
        words = line.split()
        if words and not words[0].startswith((".", "*")):
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
    pins = set(lines[start].split()[2:])
    settings = []
    for node in sorted(nodes):
        net = node.split("__")[0]

        # the supply pieces are held by their sources, and every nodeset makes each newton step dearer
        if net in SUPPLIES:
            continue
        inner = levels.get(f"xdut.{net}")
        if node in pins:
            outer = PIN.match(node)
            value = levels.get(outer.group(1) if outer else net)
            if value is not None:
                settings.append(f"v({node})={value:.6g}")
        elif inner is not None:
            settings.append(f"v(xdut.{node})={inner:.6g}")
    if not settings:
        raise BoosterError("no node of the probed cell has a level on the schematic")
    return [".nodeset " + " ".join(settings[index:index + 8]) for index in range(0, len(settings), 8)]


# run

def run_ngspice(folder, name):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    output = (folder / f"{name}.log").read_text()
    found = spice.errors(output)
    if done.returncode != 0 or found:
        raise BoosterError(f"ngspice failed, see {folder / name}.log: {(found or [f'exit {done.returncode}'])[0]}")
    if "Transient op" in output:
        raise BoosterError(f"the operating point needed the transient fallback, see {folder / name}.log")
    return output


def simulate(folder):
    """Run booster.sp in the folder; the frequencies and the port admittances."""
    run_ngspice(folder, "booster")
    try:
        return admittances(folder / "booster.raw")
    except raw.RawError as error:
        raise BoosterError(str(error)) from None


def run(netlist, header, folder, schematic=SCHEMATIC, bench=BENCH):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text, drawn = Path(netlist).read_text(), Path(schematic).read_text()
    except OSError as error:
        raise BoosterError(f"cannot read {error.filename}: {error.strerror}") from None
    cells, branches = place_probe(text, drawn, [net for pair in LOOPS.values() for net in pair])
    (folder / "probed.spice").write_text(cells + "\n")
    pins, lines = probes(branches)
    template = Path(bench).read_text()
    deck = write_deck(template, Path(header).resolve(), (folder / "probed.spice").resolve(), pins, lines)

    # the rc netlist's own start depends on the order in which the extraction names its pieces, and at some
    # orders every stepping method failed, so every piece starts at the schematic's level of its net
    start = nodesets(cells, start_levels(drawn, Path(header).resolve(), folder, template))
    deck = deck.replace(".control\n", "\n".join(start) + "\n.control\n", 1)
    (folder / "booster.sp").write_text(deck)
    return figures(*simulate(folder))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--schematic", default=SCHEMATIC)
    arguments = parser.parse_args()
    missing = [name for name in ("netlist", "header", "folder") if not getattr(arguments, name)]
    if missing:
        sys.exit(f"booster: no {', '.join(missing)}; run it from signoff or give --{missing[0]}")
    try:
        found = run(arguments.netlist, arguments.header, arguments.folder, arguments.schematic)
    except BoosterError as error:
        sys.exit(f"booster: {error}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.6e}")


if __name__ == "__main__":
    main()
