"""Wiring capacitance of an extracted netlist, and netlists that keep the parasitics of a few nets only.

The extraction names every piece of a net NET__something and joins the pieces with wiring resistors. A piece
without '__' is the net itself. Capacitance to the substrate is written to vss, so vss counts as ground here
together with node 0.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

GROUND = ("0", "vss")
BOOSTERS = ("gn1", "gn2", "gp1", "gp2", "dn1", "dn2", "dp1", "dp2",
            "tn1", "tn2", "tp1", "tp2", "mn1", "mn2", "mp1", "mp2")
GROUPS = {
    "none": (),
    "outputs": ("outp", "outn"),
    "cascode_sources": ("xn1", "xn2", "xp1", "xp2"),
    "tail": ("tail",),
    "cmfb": ("cmfb",),
    "boosters": BOOSTERS,
    "all": None,
}
FET_ROLES = ("drain", "gate", "source", "body")
JUNCTION = {"ad": 0, "pd": 0, "as": 2, "ps": 2}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")


class ParasiticsError(Exception):
    """An extracted netlist that cannot be read, with the file and line of the fault."""


@dataclass(frozen=True)
class Element:
    """One R, C or X line: its nodes as written, the R or C value (ohm, F) and the X model and parameters."""

    name: str
    nodes: tuple
    value: float = 0.0
    text: str = ""
    model: str = ""
    parameters: tuple = ()
    line: int = 0

    @property
    def kind(self):
        return self.name[0].lower()


@dataclass(frozen=True)
class Terminal:
    """A device pin on a net, with its junction area and perimeter in the netlist's units (um2 and um for the kit)."""

    device: str
    role: str
    area: float = 0.0
    perimeter: float = 0.0


@dataclass
class Net:
    """Wiring capacitance of one net in F, to ground and to each other net."""

    name: str
    pieces: set = field(default_factory=set)
    terminals: list = field(default_factory=list)
    ground: float = 0.0
    couplings: dict = field(default_factory=dict)
    internal: float = 0.0

    @property
    def total(self):
        return self.ground + sum(self.couplings.values())

    def largest(self, count):
        """The COUNT largest couplings as (net, F), largest first."""
        return sorted(self.couplings.items(), key=lambda item: (-item[1], item[0]))[:count]


@dataclass
class Extraction:
    path: Path
    cell: str
    ports: tuple
    elements: list
    nets: dict


def net_of(node):
    return node.split("__")[0]


def value(text, where):
    """A SPICE number with an optional scale suffix, never negative."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ParasiticsError(f"{where}: value {text!r} is not a number")
    number = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if number < 0:
        raise ParasiticsError(f"{where}: value {text!r} is negative")
    return number


def _lines(text, path):
    """Logical lines with their first line number, continuation lines joined."""
    joined = []
    for number, line in enumerate(text.split("\n"), start=1):
        if line.startswith("+"):
            if not joined:
                raise ParasiticsError(f"{path}:{number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def _element(words, where, line):
    kind = words[0][0].lower()
    if kind in "rc":
        if len(words) != 4:
            raise ParasiticsError(f"{where}: {words[0]} needs two nodes and a value, got {' '.join(words[1:])!r}")
        if kind == "r" and net_of(words[1]) != net_of(words[2]):
            raise ParasiticsError(f"{where}: {words[0]} joins nets {net_of(words[1])} and {net_of(words[2])}; "
                                  "only wiring resistors within one net can be shorted")
        return Element(words[0], (words[1], words[2]), value(words[3], where), words[3], line=line)
    if kind != "x":
        raise ParasiticsError(f"{where}: element {words[0]} is of a kind the reader does not know")

    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, parameters = words[1:first], words[first:]
    if len(positional) < 2:
        raise ParasiticsError(f"{where}: {words[0]} needs nodes and a model")
    pairs = []
    for word in parameters:
        key, _, text = word.partition("=")
        if not key or not text or "=" in text:
            raise ParasiticsError(f"{where}: {words[0]} has {word!r} where a name=value parameter belongs")
        key = key.lower()
        if key in (name for name, _ in pairs):
            raise ParasiticsError(f"{where}: {words[0]} gives {key} twice")
        if key in JUNCTION:
            value(text, where)
            if len(positional) - 1 <= JUNCTION[key]:
                raise ParasiticsError(f"{where}: {words[0]} gives {key} but has no {FET_ROLES[JUNCTION[key]]}")
        pairs.append((key, text))
    return Element(words[0], tuple(positional[:-1]), model=positional[-1], parameters=tuple(pairs), line=line)


def parse(text, path="<text>"):
    """Every element of the one subcircuit in TEXT, in order, and the subcircuit's name and ports."""
    cell, ports, ended = None, (), False
    elements, names = [], set()
    for number, line in _lines(text, path):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise ParasiticsError(f"{where}: a second .subckt; the reader takes one cell")
            if len(words) < 2 or any("=" in word for word in words):
                raise ParasiticsError(f"{where}: .subckt line without a plain name and ports")
            cell, ports = words[1], tuple(words[2:])
        elif keyword == ".ends":
            if cell is None or ended:
                raise ParasiticsError(f"{where}: .ends with no open .subckt")
            ended = True
        elif keyword == ".end":
            if not ended:
                raise ParasiticsError(f"{where}: .end before .ends")
        elif keyword.startswith("."):
            raise ParasiticsError(f"{where}: control line {words[0]} is not part of an extraction")
        else:
            if cell is None or ended:
                raise ParasiticsError(f"{where}: element {words[0]} outside the subcircuit")
            element = _element(words, where, number)
            if element.name.lower() in names:
                raise ParasiticsError(f"{where}: element {element.name} is written twice")
            names.add(element.name.lower())
            elements.append(element)

    if cell is None:
        raise ParasiticsError(f"{path}: no .subckt line")
    if not ended:
        raise ParasiticsError(f"{path}: .subckt {cell} has no .ends")
    return cell, ports, elements


def _roles(element):
    if "fet" in element.model.lower() and len(element.nodes) == len(FET_ROLES):
        return FET_ROLES
    return tuple(f"pin{index + 1}" for index in range(len(element.nodes)))


def summarize(ports, elements, path="<text>"):
    """The nets of a parsed extraction with their pieces, terminals and wiring capacitance."""
    nets = {}

    def net(node):
        name = net_of(node)
        if name not in nets:
            nets[name] = Net(name)
        nets[name].pieces.add(node)
        return nets[name]

    for port in ports:
        net(port)
    for element in elements:
        where = f"{path}:{element.line}"
        if element.kind == "x":
            parameters = dict(element.parameters)
            for index, (node, role) in enumerate(zip(element.nodes, _roles(element))):
                area = perimeter = 0.0
                if index == 0:
                    area, perimeter = (value(parameters.get(key, "0"), where) for key in ("ad", "pd"))
                elif index == 2:
                    area, perimeter = (value(parameters.get(key, "0"), where) for key in ("as", "ps"))
                net(node).terminals.append(Terminal(element.name, role, area, perimeter))
            continue

        first, second = element.nodes
        if element.kind == "r":
            net(first), net(second)
            continue

        ends = [None if node == "0" else net(node) for node in (first, second)]
        if ends[0] is not None and ends[1] is not None and ends[0] is ends[1]:
            ends[0].internal += element.value
            continue
        for this, other in (ends, ends[::-1]):
            if this is None:
                continue
            name = "0" if other is None else other.name
            if name in GROUND:
                this.ground += element.value
            else:
                this.couplings[name] = this.couplings.get(name, 0.0) + element.value
    return nets


def read(path):
    """The extracted netlist at PATH, its elements and its nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParasiticsError(f"{path}: cannot read: {error.strerror or error}") from None
    cell, ports, elements = parse(text, path)
    return Extraction(path, cell, ports, elements, summarize(ports, elements, path))


def group_netlist(extraction, nets, title):
    """The extraction with every wire shorted, and C and junctions kept only on NETS (None for every net)."""
    group = set(extraction.nets) if nets is None else set(nets)
    unknown = sorted(group - set(extraction.nets))
    if unknown:
        raise ParasiticsError(f"{extraction.path}: no net {', '.join(unknown)} in cell {extraction.cell}")

    lines = [f"* {title}", f".subckt {extraction.cell} {' '.join(extraction.ports)}"]
    for element in extraction.elements:
        if element.kind == "r":
            continue
        nodes = [net_of(node) for node in element.nodes]
        if element.kind == "c":
            if nodes[0] != nodes[1] and group & set(nodes):
                lines.append(f"{element.name} {nodes[0]} {nodes[1]} {element.text}")
            continue
        parameters = []
        for key, text in element.parameters:
            if key in JUNCTION and nodes[JUNCTION[key]] not in group:
                text = "0"
            parameters.append(f"{key}={text}")
        lines.append(" ".join([element.name, *nodes, element.model, *parameters]))
    lines.append(f".ends {extraction.cell}")
    return "\n".join(lines) + "\n"


def write_groups(extraction, folder, source, groups=None):
    """One netlist per node group in FOLDER, as {group: path}."""
    texts = {}
    for name, nets in (groups or GROUPS).items():
        kept = "every net" if nets is None else ", ".join(nets) or "no net"
        title = f"written by polesize node-groups from {source}; wires shorted, parasitics of {kept}"
        texts[name] = group_netlist(extraction, nets, title)

    # ngspice looks for the kit's relative includes (corners/tt.spice includes all.spice) in the folder of
    # the netlist included before them, so a bare all.spice here would replace the kit's own file
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, text in texts.items():
        written[name] = folder / f"{extraction.cell}_{name}.spice"
        written[name].write_text(text)
    return written


def table(extraction, couplings=3):
    """Lines of a table of every net by total wiring capacitance, in fF."""
    if isinstance(couplings, bool) or not isinstance(couplings, int) or couplings < 0:
        raise ParasiticsError(f"couplings per net must be a count of 0 or more, got {couplings!r}")
    rows = [f"{'net':<10} {'pieces':>6} {'pins':>5} {'total fF':>9} {'ground fF':>9}  largest couplings (fF)"]
    ordered = sorted(extraction.nets.values(), key=lambda net: (-net.total, net.name))
    for net in ordered:
        largest = ", ".join(f"{name} {capacitance * 1e15:.1f}" for name, capacitance in net.largest(couplings))
        rows.append(f"{net.name:<10} {len(net.pieces):>6} {len(net.terminals):>5} {net.total * 1e15:>9.1f} "
                    f"{net.ground * 1e15:>9.1f}  {largest}".rstrip())
    return rows
