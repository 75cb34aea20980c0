"""Reading and checking a stage specification, and reading the locked limits file that it names."""

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KITS = {"sky130": PROCESSES}
PARASITICS = ("low", "high")
SPELLINGS = {"typ": "tt", "typical": "tt", "tc": "tt", "slow": "ss", "wc": "ss", "fast": "ff", "bc": "ff"}
PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "µ": -6, "m": -3, "k": 3, "M": 6, "G": 9, "T": 12}
UNITS = ("F", "V", "A", "s", "S/s", "Hz", "C", "°C", "K", "W", "Ohm")
QUANTITIES = {
    "capacitance": (("F",), "'1 pF'"),
    "voltage": (("V",), "'1.8 V'"),
    "sample rate": (("S/s",), "'50 MS/s'"),
    "temperature": (("C", "°C"), "'27 C'"),
}
NUMBER = re.compile(r"^\s*([-+]?(?:infinity|inf|nan|(?:\d+(?:\.\d*)?|\.\d+)(?:e[-+]?\d+)?))\s*(.*?)\s*$", re.IGNORECASE)
NAME = re.compile(r"^[a-z][a-z0-9_]*$")

SPEC_FIELDS = ("block", "kit", "limits", "stage")
STAGE_FIELDS = ("bits_after", "sample_rate", "reference", "cs", "cf", "load", "supply", "temperatures", "corner")
CORNER_FIELDS = ("name", "process", "res", "cap")


class SpecError(Exception):
    """A specification or limits file that cannot be used, with the file and field at fault."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str | None
    cap: str | None


@dataclass(frozen=True)
class LimitsCorner:
    name: str
    process: str
    res: str | None
    cap: str | None
    vdd_v: float
    temp_c: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str | None
    min: float | None
    max: float | None
    unit: str | None
    stretch: bool
    samples: int | None
    statistic: str | None
    temperatures: tuple


@dataclass(frozen=True)
class Limits:
    path: Path
    kit: str
    corners: tuple
    rows: tuple

    @property
    def temperatures(self):
        found = {corner.temp_c for corner in self.corners}
        for row in self.rows:
            found.update(row.temperatures)
        return tuple(sorted(found))

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: spec.{name}: no such row")


@dataclass(frozen=True)
class Stage:
    path: Path
    limits_path: Path
    block: str
    kit: str
    bits_after: int
    sample_rate_hz: float
    reference_v: float
    full_scale_vpp: float
    cs_f: float
    cf_f: float
    load_f: float
    supply_v: float
    corners: tuple
    temperatures: tuple
    limits: Limits

    def points(self):
        return tuple((corner.name, temperature) for corner in self.corners for temperature in self.temperatures)


def _fail(path, where, message):
    raise SpecError(f"{path}: {where}: {message}")


def _load(path, missing):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(missing) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error})") from None


def _fields(path, where, table, allowed, required):
    prefix = f"{where}." if where else ""
    for key in table:
        if key not in allowed:
            _fail(path, prefix + key, f"unknown field (known: {', '.join(allowed)})")
    for key in required:
        if key not in table:
            _fail(path, prefix + key, "missing field")


def _table(path, where, value):
    if not isinstance(value, dict):
        _fail(path, where, f"must be a table, not {value!r}")
    return value


def _tables(path, where, value, empty=False):
    if not isinstance(value, list) or not (value or empty) or not all(isinstance(entry, dict) for entry in value):
        _fail(path, where, f"must be {'' if empty else 'one or more '}[[{where}]] tables")
    return value


def _text(path, where, value, pattern=None, choices=None):
    if not isinstance(value, str):
        _fail(path, where, f"must be text, not {value!r}")
    if pattern and not pattern.match(value):
        _fail(path, where, f"must be lower-case letters, digits and '_', not {value!r}")
    if choices and value not in choices:
        _fail(path, where, f"must be one of {', '.join(choices)}, not {value!r}")
    return value


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, where, f"must be a number, not {value!r}")
    return float(value)


def _count(path, where, value, low=1, high=None):
    if isinstance(value, bool) or not isinstance(value, int):
        _fail(path, where, f"must be a whole number, not {value!r}")
    if value < low:
        _fail(path, where, f"{value} is below {low}")
    if high is not None and value > high:
        _fail(path, where, f"{value} is above {high}")
    return value


def _split(text):
    found = NUMBER.match(text)
    if not found:
        return None
    number, unit = found.groups()

    # "S/s" and "°C" would otherwise read as a prefix and a unit, so a whole unit is tried first
    if unit in UNITS or not unit:
        return Decimal(number), "", unit
    return Decimal(number), unit[0], unit[1:]


def _amount(text):
    number, prefix, _ = _split(text)
    return number.scaleb(PREFIXES.get(prefix, 0))


def _quantity(path, where, value, kind, low=None, high=None, positive=False):
    units, example = QUANTITIES[kind]
    needs = f"a {kind} needs {' or '.join(units)} (such as {example})"
    if isinstance(value, (bool, int, float)):
        _fail(path, where, f"must be written with its unit, such as {example}, not {value!r}")
    if not isinstance(value, str):
        _fail(path, where, f"must be text with a unit, such as {example}, not {value!r}")
    parts = _split(value)
    if parts is None:
        _fail(path, where, f"{value!r} does not start with a number")
    number, prefix, unit = parts
    if not number.is_finite():
        _fail(path, where, f"{value!r} is not a finite number")

    # a wild exponent would overflow the decimal scaling or vanish in the float, so it is refused here
    if number and abs(number.adjusted()) > 30:
        _fail(path, where, f"{value!r} is out of every sane range")
    if not unit and not prefix:
        _fail(path, where, f"{value!r} has no unit, {needs}")
    if unit not in UNITS:
        _fail(path, where, f"{value!r} has the unknown unit {prefix + unit!r}, {needs}")
    if prefix and prefix not in PREFIXES:
        _fail(path, where, f"{value!r} has the unknown SI prefix {prefix!r}")
    if unit not in units:
        _fail(path, where, f"{value!r} has the unit {unit}, {needs}")
    if prefix and kind == "temperature":
        _fail(path, where, f"{value!r} has the prefix {prefix!r}, a temperature takes none (such as {example})")

    amount = _amount(value)
    if positive and amount <= 0:
        _fail(path, where, f"{value!r} must be above zero")
    if low is not None and amount < _amount(low):
        _fail(path, where, f"{value!r} must not be negative" if _amount(low) == 0 else f"{value!r} is below {low}")
    if high is not None and amount > _amount(high):
        _fail(path, where, f"{value!r} is above {high}")
    return float(amount)


def _parasitic(path, where, entry, key):
    if key not in entry:
        return None
    return _text(path, f"{where}.{key}", entry[key], choices=PARASITICS)


def _corner(path, where, entry, kit):
    _fields(path, where, entry, CORNER_FIELDS, ("name", "process"))
    name = _text(path, f"{where}.name", entry["name"], NAME)
    where = f"stage.corner.{name}"
    process = _text(path, f"{where}.process", entry["process"])
    if process not in KITS[kit]:
        _fail(path, f"{where}.process", f"{process!r} is not a process of {kit} ({', '.join(KITS[kit])})")
    return Corner(name, process, _parasitic(path, where, entry, "res"), _parasitic(path, where, entry, "cap"))


def _given(path, where, entry, key):
    if key not in entry:
        _fail(path, f"{where}.{key}" if where else key, "missing field")
    return entry[key]


def _passive(path, where, entry, key):
    if key not in entry:
        return None

    # signoff writes the nominal corner of a resistor or capacitor as typ, and the stage by leaving it out
    value = _text(path, f"{where}.{key}", entry[key])
    return None if value == "typ" else value


def _limits_corner(path, index, entry, kit):
    name = _text(path, f"corner[{index + 1}].name", _given(path, f"corner[{index + 1}]", entry, "name"))
    where = f"corner.{name}"
    vdd = _number(path, f"{where}.vdd", _given(path, where, entry, "vdd"))
    temp = _number(path, f"{where}.temp", _given(path, where, entry, "temp"))

    # signoff takes the process from the corner's name when none is written, and reads spellings such as slow,
    # so the same is done here to compare the process that signoff will run
    written = _text(path, f"{where}.process", entry.get("process", name))
    choices = KITS.get(kit, PROCESSES)
    words = [SPELLINGS.get(word, word) for word in re.findall("[a-z]+", written.lower())]
    process = next((word for word in words if word in choices), None)
    if process is None:
        found = f"{written!r} names" if "process" in entry else f"missing field, and the name {name!r} names"
        _fail(path, f"{where}.process", f"{found} no process of {kit} ({', '.join(choices)})")
    return LimitsCorner(name, process, _passive(path, where, entry, "res"), _passive(path, where, entry, "cap"), vdd, temp)


def _row(path, index, entry):
    name = _text(path, f"spec[{index + 1}].name", _given(path, f"spec[{index + 1}]", entry, "name"))
    where = f"spec.{name}"
    figure, unit = (_text(path, f"{where}.{key}", entry[key]) if key in entry else None for key in ("figure", "unit"))
    low, high = (_number(path, f"{where}.{key}", entry[key]) if key in entry else None for key in ("min", "max"))

    temperatures = ()
    if "at" in entry:
        listed = _table(path, f"{where}.at", entry["at"]).get("temp", [])
        listed = listed if isinstance(listed, list) else [listed]
        temperatures = tuple(_number(path, f"{where}.at.temp", value) for value in listed)

    # only printed by the summary, so taken as written
    stretch, samples, statistic = entry.get("stretch", False), entry.get("samples"), entry.get("statistic")
    return Row(name, figure, low, high, unit, stretch, samples, statistic, temperatures)


def read_limits(path, kit=None):
    """The corners, temperatures and rows of a limits file; with kit given, the file must be for that kit."""
    path = Path(path)
    data = _load(path, f"{path}: no such limits file")

    # the format of this file is checked by signoff validate, so only the fields used here are read and no other
    # key or value is refused
    found = _text(path, "kit", _given(path, "", data, "kit"))
    if kit is not None and found != kit:
        _fail(path, "kit", f"{found!r} differs from the specification's kit {kit!r}")
    entries = _tables(path, "corner", _given(path, "", data, "corner"))
    corners = tuple(_limits_corner(path, index, entry, found) for index, entry in enumerate(entries))
    entries = _tables(path, "spec", data.get("spec", []), empty=True)
    rows = tuple(_row(path, index, entry) for index, entry in enumerate(entries))
    return Limits(path, found, corners, rows)


def _twice(values):
    return sorted({value for value in values if values.count(value) > 1})


def _show(value):
    return "nominal" if value is None else repr(value)


def _degrees(values):
    return ", ".join(f"{value:g}" for value in values) + " °C"


def _agree(path, limits, corners, temperatures, supply, written):
    theirs = {corner.name: corner for corner in limits.corners}
    for corner in corners:
        where = f"stage.corner.{corner.name}"
        other = theirs.get(corner.name)
        if other is None:
            _fail(path, where, f"no corner named {corner.name!r} in {limits.path}")
        for key in ("process", "res", "cap"):
            mine, its = getattr(corner, key), getattr(other, key)
            if mine != its:
                _fail(path, f"{where}.{key}", f"{_show(mine)} differs from {_show(its)} of corner {other.name} in {limits.path}")
    extra = [name for name in theirs if name not in {corner.name for corner in corners}]
    if extra:
        _fail(path, "stage.corner", f"lacks corner {', '.join(extra)}, which {limits.path} runs")

    for corner in limits.corners:
        if not math.isclose(corner.vdd_v, supply, rel_tol=1e-9):
            _fail(path, "stage.supply", f"{written!r} differs from vdd = {corner.vdd_v:g} of corner {corner.name} in {limits.path}")

    mine, its = sorted(temperatures), list(limits.temperatures)
    if mine != its:
        _fail(path, "stage.temperatures", f"{_degrees(mine)} differ from {_degrees(its)}, the temperatures of {limits.path}")


def read(path, root="."):
    """Read and check a stage specification and its limits file, raising SpecError with the file and field at fault."""
    path, root = Path(path), Path(root)
    data = _load(path, f"{path}: no such specification file")
    _fields(path, "", data, SPEC_FIELDS, SPEC_FIELDS)
    block = _text(path, "block", data["block"], NAME)
    kit = _text(path, "kit", data["kit"])
    if kit not in KITS:
        _fail(path, "kit", f"{kit!r} is not a known kit ({', '.join(KITS)})")
    named = _text(path, "limits", data["limits"])
    if not named or Path(named).is_absolute():
        _fail(path, "limits", f"must be a path relative to the project's root, not {named!r}")

    # stage
    table = _table(path, "stage", data["stage"])
    _fields(path, "stage", table, STAGE_FIELDS, STAGE_FIELDS)
    bits_after = _count(path, "stage.bits_after", table["bits_after"], 1, 16)
    sample_rate = _quantity(path, "stage.sample_rate", table["sample_rate"], "sample rate", "1 kS/s", "1 GS/s")
    supply = _quantity(path, "stage.supply", table["supply"], "voltage", "1.0 V", "1.98 V")
    reference = _quantity(path, "stage.reference", table["reference"], "voltage", positive=True)
    if reference > supply:
        _fail(path, "stage.reference", f"{table['reference']!r} is above the supply {table['supply']!r}")
    cs = _quantity(path, "stage.cs", table["cs"], "capacitance", high="100 pF", positive=True)
    cf = _quantity(path, "stage.cf", table["cf"], "capacitance", high="100 pF", positive=True)
    load = _quantity(path, "stage.load", table["load"], "capacitance", "0 F", "100 pF")

    listed = table["temperatures"]
    if not isinstance(listed, list) or not listed:
        _fail(path, "stage.temperatures", f"must be a list such as ['27 C'], not {listed!r}")
    temperatures = tuple(_quantity(path, "stage.temperatures", value, "temperature", "-55 C", "150 C") for value in listed)
    twice = _twice(temperatures)
    if twice:
        _fail(path, "stage.temperatures", f"names {_degrees(twice)} twice")

    # corners
    entries = _tables(path, "stage.corner", table["corner"])
    corners = tuple(_corner(path, f"stage.corner[{index + 1}]", entry, kit) for index, entry in enumerate(entries))
    names = set()
    for corner in corners:
        if corner.name in names:
            _fail(path, f"stage.corner.{corner.name}", "the corner is named twice")
        names.add(corner.name)

    # limits file
    limits_path = root / named
    if not limits_path.is_file():
        _fail(path, "limits", f"no such limits file {str(limits_path)!r}")
    limits = read_limits(limits_path, kit)
    _agree(path, limits, corners, temperatures, supply, table["supply"])

    return Stage(path, limits_path, block, kit, bits_after, sample_rate, reference, 2 * reference,
                 cs, cf, load, supply, corners, temperatures, limits)


def _si(value, unit):
    if value == 0:
        return f"0 {unit}"
    exponent = max(-15, min(12, 3 * math.floor(math.log10(abs(value)) / 3)))
    prefix = {0: ""} | {power: letter for letter, power in PREFIXES.items() if letter != "µ"}
    return f"{value / 10 ** exponent:.4g} {prefix[exponent]}{unit}"


def _columns(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return "".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() + "\n" for row in rows)


def summary(stage):
    """The specification as read, in SI values: the stage, its corners and the limit rows."""
    def blank(value):
        return "-" if value is None else f"{value:g}" if isinstance(value, float) else str(value)

    text = _columns([
        ("block", stage.block),
        ("kit", stage.kit),
        ("limits", str(stage.limits_path)),
        ("bits after the stage", str(stage.bits_after)),
        ("sample rate", _si(stage.sample_rate_hz, "S/s")),
        ("reference, differential", _si(stage.reference_v, "V")),
        ("full scale, differential", _si(stage.full_scale_vpp, "Vpp")),
        ("cs, per side", _si(stage.cs_f, "F")),
        ("cf, per side", _si(stage.cf_f, "F")),
        ("load, per side", _si(stage.load_f, "F")),
        ("supply", _si(stage.supply_v, "V")),
        ("temperatures", _degrees(stage.temperatures)),
    ])
    corners = [("corner", "process", "res", "cap")]
    corners += [(corner.name, corner.process, corner.res or "nominal", corner.cap or "nominal") for corner in stage.corners]
    rows = [("limit", "figure", "min", "max", "unit", "at °C", "samples", "statistic", "stretch")]
    for row in stage.limits.rows:
        at = ",".join(f"{value:g}" for value in row.temperatures) or "corner"
        rows.append((row.name, blank(row.figure), blank(row.min), blank(row.max), blank(row.unit), at,
                     blank(row.samples), blank(row.statistic), "yes" if row.stretch else "-"))
    return text + "\n" + _columns(corners) + "\n" + _columns(rows)


def main_spec(arguments):
    """Print the specification that arguments.spec names, or the fault on stderr; the exit status."""
    try:
        stage = read(arguments.spec)
    except SpecError as error:
        print(f"polesize spec: {error}", file=sys.stderr)
        return 1
    print(summary(stage), end="")
    return 0
