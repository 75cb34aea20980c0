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
NESTED = ROOT / "tests/cases/guard_ring/nested.py"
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


def nested(tmp_path, kind, inner, outer):
    target = tmp_path / f"nested_{kind}_{inner}_{outer}.gds"
    done = run(NESTED, target, kind, inner, outer)
    assert done.returncode == 0, done.stdout + done.stderr
    return target, json.loads(done.stdout)


def box_text(box):
    left, bottom, right, top = box
    return f"({left:.3f}, {bottom:.3f})-({right:.3f}, {top:.3f}) um"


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


RING_TYPES = pytest.mark.parametrize("kind, label, right, wrong, problem", [
    ("nmos", "NMOS", "p+", "n+", "is tap under nsdm outside nwell, needs tap under psdm outside nwell"),
    ("pmos", "PMOS", "n+", "p+", "is tap under psdm inside nwell, needs tap under nsdm inside nwell"),
], ids=["nmos", "pmos"])


@RING_TYPES
def test_wrong_ring_inside_a_right_one_fails(tmp_path, kind, label, right, wrong, problem):
    # the outer ring alone must pass, so the failure below comes from the inner one
    gds, rings = nested(tmp_path, kind, "none", right)
    done = run(CHECK, gds)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"{label} group {box_text(rings['group'])}: {right} ring {box_text(rings['outer'])}, ")

    gds, rings = nested(tmp_path, kind, wrong, right)
    done = run(CHECK, gds)
    assert done.returncode == 1, done.stdout
    assert done.stderr.strip().split("\n") == [
        f"error: {label} group {box_text(rings['group'])}: innermost ring {box_text(rings['inner'])} {problem}",
        "1 of 1 device groups lack a proper guard ring",
    ]


@RING_TYPES
def test_right_ring_inside_a_wrong_one_passes(tmp_path, kind, label, right, wrong, problem):
    # the outer ring alone must fail, so the pass below comes from the inner one
    gds, rings = nested(tmp_path, kind, "none", wrong)
    done = run(CHECK, gds)
    assert done.returncode == 1, done.stdout
    assert f"innermost ring {box_text(rings['outer'])} {problem}" in done.stderr

    gds, rings = nested(tmp_path, kind, right, wrong)
    done = run(CHECK, gds)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().split("\n") == [
        f"{label} group {box_text(rings['group'])}: {right} ring {box_text(rings['inner'])}, 4 contacts",
        "1 device groups, 2 rings, every group enclosed",
    ]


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
