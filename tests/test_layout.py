import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def test_changed_fingers_and_length_redraw(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", ".venv", "__pycache__"))
    sizes = copy / "design/telescopic_ota/sizes.toml"
    text, count = re.subn(r'(name = "MNC1"\n(?:.*\n){2})fingers = 4\n', r"\1fingers = 6\n", sizes.read_text())
    assert count == 1
    text, count = re.subn(r'(name = "MPC[12]"\n.*\n)l = 0.25\n', r"\1l = 0.3\n", text)
    assert count == 2
    sizes.write_text(text)

    steps = [
        [sys.executable, "-m", "polesize", "netlist", "design/telescopic_ota/sizes.toml",
         "--spice", "netlist/telescopic_ota.spice", "--tcl", "layout/telescopic_ota_sizes.tcl"],
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), "layout/telescopic_ota.tcl"],
    ]
    (copy / "build/gds").mkdir(parents=True)
    (copy / "build/lef").mkdir(parents=True)
    for step in steps:
        done = subprocess.run(step, cwd=copy, capture_output=True, text=True, timeout=900)
        assert done.returncode == 0, f"{step[0]}: {done.stdout[-2000:]}{done.stderr[-2000:]}"
    assert "m=6" in (copy / "netlist/telescopic_ota.spice").read_text().split("XMNC1 ")[1].split("\n")[0]

    # signoff's lvs matches the redrawn layout with the changed schematic, fingers and lengths included
    done = subprocess.run(["signoff", "run", "signoff/telescopic_ota.toml", "--only", "lvs"], cwd=copy,
                          capture_output=True, text=True, timeout=900)
    assert re.search(r"(?m)^PASS\s+lvs\b", done.stdout), done.stdout[-3000:]
