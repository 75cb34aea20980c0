"""Reader of ngspice's binary raw files."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not in ngspice's binary form."""


@dataclass
class Plot:
    name: str
    names: list
    data: dict

    def __getitem__(self, name):
        # ngspice writes a branch current X#branch as i(X), and wraps device figures in i() or v() by their kind
        key = name.lower()
        if key.endswith("#branch"):
            key = f"i({key.removesuffix('#branch')})"
        for candidate in (key, f"i({key})", f"v({key})"):
            if candidate in self.data:
                return self.data[candidate]
        raise KeyError(f"plot '{self.name}' has no vector {name}")


def _header(blob, start, path):
    """The header lines of the plot that starts at byte START, and the offset of its data."""
    marker = blob.find(b"Binary:\n", start)
    if marker < 0:
        if blob.find(b"Values:\n", start) >= 0:
            raise RawError(f"{path}: ASCII raw file; write it with 'set filetype=binary'")
        raise RawError(f"{path}: no 'Binary:' line after byte {start}")
    try:
        text = blob[start:marker].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header at byte {start} is not text") from None
    return text.split("\n"), marker + len(b"Binary:\n")


def _field(lines, key, path):
    for line in lines:
        if line.startswith(key + ":"):
            return line.split(":", 1)[1].strip()
    raise RawError(f"{path}: header lacks '{key}'")


def read(path):
    """Every plot of a binary raw file, in the order written."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawError(f"{path}: cannot be read ({error})") from None
    if not blob.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file")

    plots = []
    start = 0
    while start < len(blob):
        lines, offset = _header(blob, start, path)
        name = _field(lines, "Plotname", path)
        flags = _field(lines, "Flags", path).split()
        try:
            count = int(_field(lines, "No. Variables", path))
            points = int(_field(lines, "No. Points", path))
        except ValueError:
            raise RawError(f"{path}: plot '{name}' has a garbled variable or point count") from None
        first = lines.index("Variables:") if "Variables:" in lines else -1
        entries = [line.split() for line in lines[first + 1:first + 1 + count]] if first >= 0 else []
        if len(entries) != count or any(len(entry) < 3 or entry[0] != str(index) for index, entry in enumerate(entries)):
            raise RawError(f"{path}: plot '{name}' does not list its {count} variables")
        names = [entry[1].lower() for entry in entries]

        width = 2 if "complex" in flags else 1
        size = points * count * width * 8
        if offset + size > len(blob):
            raise RawError(f"{path}: plot '{name}' is cut short ({len(blob) - offset} of {size} data bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=offset)
        if width == 2:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
        plots.append(Plot(name, names, {key: table[:, index].copy() for index, key in enumerate(names)}))
        start = offset + size
    return plots
