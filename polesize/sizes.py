"""Reading and checking a block's sizes file."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}
BULK = {"nfet": "vss", "pfet": "vdd"}
MOS_PINS = ("d", "g", "s")
MIM_PINS = ("top", "bottom")
L_MIN = 0.15
L_MAX = 100.0
MIM_SIDE = (2.0, 30.0)
NET = re.compile(r"^[a-z][a-z0-9_]*$")
NAME = re.compile(r"^[A-Z][A-Z0-9_]*$")


class SizesError(Exception):
    """A sizes file that cannot be used, with the place of the fault."""


@dataclass
class Device:
    name: str
    model: str
    pins: dict
    l: float = 0.0
    fingers: int = 1
    w: float = 0.0

    @property
    def kit_model(self):
        return MODELS[self.model]


@dataclass
class Sizes:
    path: Path
    block: str
    ports: list
    unit: dict
    operating: dict
    devices: list = field(default_factory=list)

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update(device.pins.values())
        return names


def _fail(path, where, message):
    raise SizesError(f"{path}: {where}: {message}")


def _number(path, where, table, key, low=None, high=None):
    if key not in table:
        _fail(path, where, f"missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, where, f"'{key}' must be a number, not {value!r}")
    if low is not None and value < low:
        _fail(path, where, f"'{key}' = {value} is below {low}")
    if high is not None and value > high:
        _fail(path, where, f"'{key}' = {value} is above {high}")
    return float(value)


def _table(path, where, value):
    if not isinstance(value, dict):
        _fail(path, where, f"must be a table of fields, not {value!r}")
    return value


def _count(path, where, table, key):
    value = table.get(key)
    if key not in table:
        _fail(path, where, f"missing field '{key}'")
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        _fail(path, where, f"'{key}' must be a whole number of at least 1, not {value!r}")
    return value


def _mos(path, entry, index, unit):
    where = f"device {index + 1}"
    _table(path, where, entry)
    name = entry.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        _fail(path, where, f"'name' must be upper-case letters, digits and '_', not {name!r}")
    where = f"device {name}"
    model = entry.get("model")
    if model not in ("nfet", "pfet"):
        _fail(path, where, f"'model' must be nfet or pfet, not {model!r}")
    unknown = set(entry) - {"name", "model", "l", "fingers", "pins"}
    if unknown:
        _fail(path, where, f"unknown field(s) {', '.join(sorted(unknown))}")
    length = _number(path, where, entry, "l", L_MIN, L_MAX)
    fingers = _count(path, where, entry, "fingers")
    pins = entry.get("pins")
    if not isinstance(pins, dict) or set(pins) != set(MOS_PINS):
        _fail(path, where, f"'pins' must give exactly d, g and s, not {pins!r}")
    for pin, net in pins.items():
        if not isinstance(net, str) or not NET.match(net):
            _fail(path, where, f"pin {pin} has a bad net name {net!r}")
    pins = dict(pins, b=BULK[model])
    return Device(name, model, pins, length, fingers, unit[f"{model}_w"])


def _cmfb(path, table, unit):
    where = "[cmfb]"
    expected = {"c1_w", "c1_l", "c2_w", "c2_l", "switch_l", "switch_nfet_fingers", "switch_pfet_fingers"}
    if set(table) != expected:
        missing, unknown = expected - set(table), set(table) - expected
        _fail(path, where, "missing " + ", ".join(sorted(missing)) if missing else "unknown " + ", ".join(sorted(unknown)))
    c1 = [_number(path, where, table, key, *MIM_SIDE) for key in ("c1_w", "c1_l")]
    c2 = [_number(path, where, table, key, *MIM_SIDE) for key in ("c2_w", "c2_l")]
    switch_l = _number(path, where, table, "switch_l", L_MIN, L_MAX)
    nfingers = _count(path, where, table, "switch_nfet_fingers")
    pfingers = _count(path, where, table, "switch_pfet_fingers")

    devices = []
    for side, out in (("P", "outp"), ("N", "outn")):
        devices.append(Device(f"C2{side}", "mim", {"top": "cmfb", "bottom": out}, c2[1], 1, c2[0]))
    for group, charge, share in (("A", "phi1", "phi2"), ("B", "phi2", "phi1")):
        for side, out in (("P", "outp"), ("N", "outn")):
            tag = f"{group}{side}".lower()
            top, bottom = f"c1t_{tag}", f"c1b_{tag}"
            devices.append(Device(f"C1{group}{side}", "mim", {"top": top, "bottom": bottom}, c1[1], 1, c1[0]))
            for suffix, a, b, phase in (("V", bottom, "vcm", charge), ("O", bottom, out, share),
                                        ("R", top, "cmref", charge), ("F", top, "cmfb", share)):
                stem = f"S{group}{side}{suffix}"
                devices.append(Device(f"{stem}N", "nfet", {"d": a, "g": phase, "s": b, "b": "vss"},
                                      switch_l, nfingers, unit["nfet_w"]))
                devices.append(Device(f"{stem}P", "pfet", {"d": a, "g": f"{phase}_b", "s": b, "b": "vdd"},
                                      switch_l, pfingers, unit["pfet_w"]))
    return devices


def read(path):
    """Read and check a sizes file, raising SizesError with the file and field at fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: cannot be read ({error})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None

    block = data.get("block")
    if not isinstance(block, str) or not NET.match(block):
        _fail(path, "top", f"'block' must be a lower-case cell name, not {block!r}")
    ports = data.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and NET.match(p) for p in ports):
        _fail(path, "top", "'ports' must be a list of lower-case net names")
    if len(set(ports)) != len(ports):
        _fail(path, "top", "'ports' names a net twice")
    for supply in ("vdd", "vss"):
        if supply not in ports:
            _fail(path, "top", f"'ports' lacks {supply}")

    unit_table = _table(path, "[unit]", data.get("unit", {}))
    unit = {key: _number(path, "[unit]", unit_table, key, 0.42, 100.0) for key in ("nfet_w", "pfet_w")}
    operating_table = _table(path, "[operating]", data.get("operating", {}))
    operating = {
        "vdd": _number(path, "[operating]", operating_table, "vdd", 1.0, 1.98),
        "vcm": _number(path, "[operating]", operating_table, "vcm", 0.0, 1.98),
        "vicm": _number(path, "[operating]", operating_table, "vicm", 0.0, 1.98),
        "ibias_ua": _number(path, "[operating]", operating_table, "ibias_ua", 0.1, 1000.0),
    }
    for key in ("vcm", "vicm"):
        if operating[key] > operating["vdd"]:
            _fail(path, "[operating]", f"'{key}' = {operating[key]:g} is above 'vdd' = {operating['vdd']:g}")

    entries = data.get("device")
    if not isinstance(entries, list) or not entries:
        _fail(path, "top", "no [[device]] entries")
    devices = [_mos(path, entry, index, unit) for index, entry in enumerate(entries)]
    if "cmfb" not in data:
        _fail(path, "top", "no [cmfb] table")
    devices += _cmfb(path, _table(path, "[cmfb]", data["cmfb"]), unit)

    seen = set()
    for device in devices:
        if device.name in seen:
            _fail(path, f"device {device.name}", "the name is used twice")
        seen.add(device.name)
    sizes = Sizes(path, block, ports, unit, operating, devices)
    used = set()
    for device in devices:
        used.update(device.pins.values())
    for port in ports:
        if port not in used:
            _fail(path, "top", f"port {port} is connected to no device")
    for net in used - set(ports):
        if sum(net in device.pins.values() for device in devices) < 2 and net != "vss":
            _fail(path, "nets", f"net {net} reaches only one device")
    return sizes
