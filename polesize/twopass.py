"""A bench on an extracted netlist whose operating point starts from the same netlist with its wires shorted.

ngspice's gmin and source stepping fail at some corners on Magic's resistor network, where hundreds of supply
pieces start at 0 V, while the netlist without wire resistance converges directly. Its node voltages are
therefore given to the full netlist as nodesets, and every figure comes from the full netlist.
"""

import re
from pathlib import Path

from .spice import NUMBER, SpiceError, execute

PORTLESS = ("r", "c", "l", "v", "i", "e", "g", "b", "d")
STEPPING_FAILED = re.compile(r"(?m)^Warning: source stepping failed|^Note: Transient op started")


class BenchError(Exception):
    """A run that must not give figures."""


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def _nodes(words):
    """Positions of the nodes on an element line."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if index and "=" not in word]
        return plain[:-1]
    if kind == "m":
        return [1, 2, 3, 4]
    if kind in PORTLESS:
        return [1, 2]
    raise BenchError(f"element {words[0]} is of a kind the wire shorting does not know")


def _net(node):
    return node.split("__")[0]


def _wire(words):
    """A resistor between two pieces of one net, as signoff's extraction writes the wiring."""
    if words[0][0] not in "Rr":
        return False
    if len(words) < 4:
        raise BenchError(f"resistor line without two nodes and a value: {' '.join(words)[:80]}")
    return _net(words[1]) == _net(words[2])


def short_wires(text):
    """The netlist with every wire resistor removed and its two ends merged, and {piece: net} of the merged nodes."""
    lines = _joined(text).split("\n")
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for line in lines:
        words = line.split()
        if words and _wire(words):
            first, second = root(words[1]), root(words[2])
            if first != second:
                # the piece without '__' bears the net's name, so it stays
                low, high = sorted((first, second), key=lambda node: ("__" in node, node))
                parent[high] = low

    kept = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            kept.append(line)
            continue
        if _wire(words):
            continue
        for index in _nodes(words):
            words[index] = root(words[index])
        kept.append(" ".join(words))
    pieces = {node: root(node) for node in parent}
    return "\n".join(kept), pieces


def voltages(output):
    """{node: volts} from ngspice's 'print all' of an operating point."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([^\s=#]+)\s*=\s*({NUMBER})\s*$", output):
        found[name.lower()] = float(value)
    return found


def nodesets(pieces, found, instance):
    """.nodeset lines for every piece of a merged net, at the net's voltage from the shorted run."""
    lines = []
    for piece, net in sorted(pieces.items()):
        if piece == net or "__" not in piece:
            continue
        volts = found.get(f"{instance}.{net}".lower(), found.get(net.lower()))
        if volts is None:
            raise BenchError(f"the shorted run printed no voltage for {net}, which holds {piece}")
        lines.append(f".nodeset v({instance}.{piece})={volts:.6g}")
    return lines


def _body(deck):
    """The deck less its title, its own netlist includes and .end."""
    lines = deck.split("\n")[1:]
    return [line for line in lines if not re.match(r"(?i)\s*\.(include|lib|end)\b", line)]


def _without_control(lines):
    text = "\n".join(lines)
    return re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text).split("\n")


def _instance(deck, cell):
    match = re.search(rf"(?im)^(x\S*)\s.*\s{re.escape(cell)}\s*$", deck)
    if not match:
        raise BenchError(f"the deck instantiates no {cell}")
    return match[1].lower()


def _ngspice(text, folder, name):
    try:
        output = execute(text, folder, name)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    if STEPPING_FAILED.search(output):
        raise BenchError(f"the operating point of {folder / name}.spice did not converge by gmin or source stepping")
    return output


def run(deck_path, header_path, netlist_path, folder, cell):
    deck_path, header_path, netlist_path, folder = map(Path, (deck_path, header_path, netlist_path, folder))
    for path in (deck_path, header_path, netlist_path):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    deck, header, netlist = deck_path.read_text(), header_path.read_text(), netlist_path.read_text()
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", netlist):
        raise BenchError(f"{netlist_path} has no .subckt {cell}")
    instance = _instance(deck, cell)
    body = _body(deck)
    folder.mkdir(parents=True, exist_ok=True)

    shorted, pieces = short_wires(netlist)
    (folder / "shorted.spice").write_text(shorted)
    first = ["* operating point with the wires shorted", *_without_control(body), ".include shorted.spice",
             header, ".control", "op", "print all", ".endc", ".end", ""]
    found = voltages(_ngspice("\n".join(first), folder, "shorted_op"))

    second = ["* bench on the extracted netlist", *body, f".include {netlist_path.resolve()}", header,
              *nodesets(pieces, found, instance), ".end", ""]
    output = _ngspice("\n".join(second), folder, "bench")
    figures = re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", output)
    if not figures:
        raise BenchError(f"{deck_path} printed no figure")
    return figures
