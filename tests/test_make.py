import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = "build/gds/telescopic_ota.gds"


@pytest.fixture
def project(tmp_path):
    """The Makefile with the layout sources, and a stand-in magic that leaves a mark when it is started."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    (tmp_path / "layout").mkdir()
    for name in ("telescopic_ota.tcl", "telescopic_ota_sizes.tcl"):
        shutil.copy(ROOT / "layout" / name, tmp_path / "layout")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\ntouch magic_started\n")
    (tools / "nopython").write_text("#!/bin/sh\necho \"ModuleNotFoundError: No module named 'klayout'\" >&2\nexit 1\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    return tmp_path


def make(project, target, **variables):
    environment = {name: value for name, value in os.environ.items() if name not in ("PDK_ROOT", "PYTHON_EXE", "MAKEFLAGS")}
    environment["PATH"] = f"{project / 'tools'}:{environment['PATH']}"
    environment.update(variables)
    return subprocess.run(["make", "--no-print-directory", target], cwd=project, env=environment, capture_output=True,
                          text=True)


def first_line(done):
    return done.stderr.split("\n")[0]


@pytest.mark.parametrize("root, message", [
    (None, "PDK_ROOT is not set; it must name the folder that holds sky130A"),
    ("empty", "PDK_ROOT={root} holds no sky130A folder"),
    ("no_magicrc", "PDK_ROOT={root} holds no Magic setup {root}/sky130A/libs.tech/magic/sky130A.magicrc"),
])
def test_layout_without_the_kit_stops_in_one_line(project, root, message):
    variables = {}
    if root is not None:
        folder = project / root
        (folder / "sky130A" if root == "no_magicrc" else folder).mkdir(parents=True)
        variables["PDK_ROOT"] = str(folder)
    done = make(project, "layout", **variables)
    assert done.returncode != 0
    assert first_line(done) == message.format(root=variables.get("PDK_ROOT"))
    assert len(done.stderr.strip().split("\n")) == 2, done.stderr
    assert not (project / "magic_started").exists()


def test_layout_with_the_kit_starts_magic(project):
    done = make(project, "layout", PDK_ROOT=os.environ["PDK_ROOT"])
    assert (project / "magic_started").exists(), done.stderr
    assert "magic wrote no GDS or LEF" in done.stdout


@pytest.mark.parametrize("python, message", [
    (None, "PYTHON_EXE is not set; it must name a python that imports klayout"),
    ("tools/nopython", "PYTHON_EXE={python} cannot import the klayout module"),
])
def test_rings_without_klayout_stops_in_one_line(project, python, message):
    (project / GDS).parent.mkdir(parents=True)
    (project / GDS).write_text("newer than its sources\n")
    variables = {} if python is None else {"PYTHON_EXE": str(project / python)}
    done = make(project, "rings", **variables)
    assert done.returncode != 0
    assert first_line(done) == message.format(python=variables.get("PYTHON_EXE"))
    assert "Traceback" not in done.stdout + done.stderr
