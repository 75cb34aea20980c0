import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout/check_guard_ring.py"
MUTATE = ROOT / "tests/cases/guard_ring/mutate.py"
GROUP = re.compile(r"(NMOS|PMOS|MOS) group \((-?[\d.]+), (-?[\d.]+)\)-\((-?[\d.]+), (-?[\d.]+)\) um")


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is unset, so there is no Python with the klayout module"
    return python


def run(script, *arguments):
    return subprocess.run([klayout_python(), str(script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is unset, so magic cannot load the sky130A tech file"
    copy = tmp_path_factory.mktemp("guard_ring") / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", ".venv", "__pycache__"))
    (copy / "build/gds").mkdir(parents=True)
    (copy / "build/lef").mkdir(parents=True)
    done = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc",
         "layout/telescopic_ota.tcl"],
        cwd=copy, capture_output=True, text=True, timeout=300)
    gds = copy / "build/gds/telescopic_ota.gds"
    assert done.returncode == 0 and gds.is_file(), f"magic: {done.stdout[-2000:]}{done.stderr[-2000:]}"
    return gds


def mutated(layout, tmp_path, action, kind="nmos"):
    target = tmp_path / f"{action}_{kind}.gds"
    done = run(MUTATE, layout, target, action, kind)
    assert done.returncode == 0, done.stdout + done.stderr
    return target, json.loads(done.stdout.strip().split("\n")[-1])


def test_built_layout_passes(layout):
    done = run(CHECK, layout)
    assert done.returncode == 0, done.stderr[-3000:]
    lines = done.stdout.strip().split("\n")
    groups = lines[:-1]
    assert lines[-1].startswith(f"{len(groups)} device groups,")
    kinds = set()
    for line in groups:
        kind = GROUP.match(line)[1]
        kinds.add(kind)
        assert {"NMOS": ": p+ ring (", "PMOS": ": n+ ring ("}[kind] in line
        assert int(re.search(r"(\d+) contacts$", line)[1]) > 0
    assert kinds == {"NMOS", "PMOS"}


@pytest.mark.parametrize("action, kind, label, problem", [
    ("remove", "nmos", "NMOS", "no closed tap ring encloses it"),
    ("gap", "nmos", "NMOS", "around it is open"),
    ("swap", "nmos", "NMOS", "is tap under nsdm outside nwell, needs tap under psdm outside nwell"),
    ("uncontact", "nmos", "NMOS", "carries no licon1"),
    ("remove", "pmos", "PMOS", "no closed tap ring encloses it"),
    ("gap", "pmos", "PMOS", "around it is open"),
    ("swap", "pmos", "PMOS", "is tap under psdm inside nwell, needs tap under nsdm inside nwell"),
    ("island", "pmos", "PMOS", "lies in another nwell than the group"),
    ("straddle", "pmos", "MOS", "its diffusion runs across the nwell edge"),
])
def test_broken_ring_fails(layout, tmp_path, action, kind, label, problem):
    gds, ring = mutated(layout, tmp_path, action, kind)
    done = run(CHECK, gds)
    assert done.returncode == 1, done.stdout[-2000:]
    errors = done.stderr.strip().split("\n")
    assert errors[-1].startswith(f"{ring['groups']} of ")

    # every failing group is one that the changed ring held
    left, bottom, right, top = ring["ring"]
    for line in errors[:-1]:
        assert problem in line
        found = GROUP.search(line)
        assert found[1] == label
        x1, y1, x2, y2 = map(float, found.groups()[1:])
        assert left < x1 < x2 < right and bottom < y1 < y2 < top, line


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ring_notched_short_of_a_gap_passes(layout, tmp_path, kind):
    gds, ring = mutated(layout, tmp_path, "notch", kind)
    done = run(CHECK, gds)
    assert done.returncode == 0, done.stderr[-2000:]


@pytest.mark.parametrize("action, message", [
    ("no-top", "needs exactly one top cell, found 0"),
    ("two-tops", "needs exactly one top cell, found 2"),
    ("no-devices", "no devices (poly over diff) found"),
])
def test_layout_without_devices_fails(layout, tmp_path, action, message):
    gds, _ = mutated(layout, tmp_path, action)
    done = run(CHECK, gds)
    assert done.returncode == 2 and message in done.stderr, done.stdout[-500:] + done.stderr
    assert done.stdout == ""


def test_missing_gds_fails(tmp_path):
    done = run(CHECK, tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "absent.gds: no such GDS file" in done.stderr


def test_text_file_fails(tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("not a stream file\n")
    done = run(CHECK, text)
    assert done.returncode == 2
    assert "notes.gds: unreadable as GDS" in done.stderr
    assert done.stdout == ""
