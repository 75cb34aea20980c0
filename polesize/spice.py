"""Batch ngspice runs on the kit's models, one thread and one folder each."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# a redefined subcircuit means that an include found a file of the same name in the wrong folder and ngspice kept the
# first copy, as when a netlist folder holds a file named like one of the kit's own includes
ERRORS = re.compile(r"(?i)^\s*error\b|.*\bfailed!$|is not a valid .* line, ignored|unable to open|no such command|"
                    r"^undefined parameter|simulation\(s\) aborted|timestep too small|redefinition of \.subckt")


class SpiceError(Exception):
    """An ngspice run that failed or printed an error."""


def models(corner):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}; the set is {', '.join(CORNERS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise SpiceError(f"no model library at {library}")
    return f".lib {library} {corner}"


def deck(text, corner, temp, includes=()):
    lines = text.split("\n")
    head = [lines[0], models(corner), f".temp {temp}"]
    head += [f".include {Path(path).resolve()}" for path in includes]
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(include|lib|temp)\b", line)]
    return "\n".join(head + body)


def execute(text, folder, name, timeout_s=None):
    """Run a deck as NAME.spice in the folder, one thread, and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout_s} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    found = errors(output)
    if done.returncode != 0 or found:
        raise SpiceError(f"ngspice failed in {folder / name}.spice: {(found or [f'exit {done.returncode}'])[0]}")
    return output


def run(text, folder, timeout_s=300):
    """Run a deck in its own folder with the kit's compatibility mode, as signoff sets it."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return execute(text, folder, "deck", timeout_s)


def errors(output):
    """Lines of an ngspice log that make its figures worthless, warnings that drop a line among them."""
    return [line.strip() for line in output.split("\n") if ERRORS.search(line)]


def values(output):
    """Every 'name = number' line that ngspice printed, by name."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)", output):
        found[name.lower()] = float(value)
    return found


def figures(output, names):
    """The named figures of an ngspice log; each must be printed and finite."""
    found = values(output)
    for name in names:
        if name not in found:
            raise SpiceError(f"no figure {name} in the log")
        if not math.isfinite(found[name]):
            raise SpiceError(f"figure {name} is {found[name]}")
    return {name: found[name] for name in names}
