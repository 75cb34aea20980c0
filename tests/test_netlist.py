import subprocess
import sys
from pathlib import Path

import pytest

from polesize import netlist, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/telescopic_ota/sizes.toml"
CASES = sorted((ROOT / "tests/cases/sizes").glob("*.toml"))


def write_views(sizes_path, folder):
    spice, tcl = folder / "block.spice", folder / "block.tcl"
    done = subprocess.run([sys.executable, "-m", "polesize", "netlist", str(sizes_path), "--spice", str(spice), "--tcl", str(tcl)],
                          cwd=ROOT, capture_output=True, text=True)
    return done, spice, tcl


def test_two_processes_write_the_same_bytes(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    runs = [write_views(SIZES.relative_to(ROOT), folder) for folder in (first, second)]
    assert all(done.returncode == 0 for done, _, _ in runs), [done.stderr for done, _, _ in runs]
    for one, other in zip(runs[0][1:], runs[1][1:]):
        assert one.read_bytes() == other.read_bytes()


def test_first_line_names_the_generator(tmp_path):
    _, spice, tcl = write_views(SIZES.relative_to(ROOT), tmp_path)
    for path in (spice, tcl):
        assert "written by polesize netlist from design/telescopic_ota/sizes.toml" in path.read_text().split("\n")[0]


def test_missing_sizes_file_fails(tmp_path):
    done, spice, tcl = write_views(tmp_path / "absent.toml", tmp_path)
    assert done.returncode == 1
    assert "absent.toml: no such sizes file" in done.stderr
    assert not spice.exists() and not tcl.exists()


def _run(spice, tcl):
    return subprocess.run([sys.executable, "-m", "polesize", "netlist", str(SIZES), "--spice", str(spice), "--tcl", str(tcl)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("target", ["under_a_file", "a_folder"])
def test_unwritable_tcl_view_writes_neither(tmp_path, target):
    (tmp_path / "plain").write_text("not a folder\n")
    (tmp_path / "folder").mkdir()
    tcl = tmp_path / "plain/block.tcl" if target == "under_a_file" else tmp_path / "folder"
    done = _run(tmp_path / "block.spice", tcl)
    assert done.returncode == 1
    assert len(done.stderr.strip().split("\n")) == 1, done.stderr
    assert "neither view was written" in done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["folder", "plain"]
    assert list((tmp_path / "folder").iterdir()) == []


def test_unwritable_tcl_view_keeps_the_old_spice_view(tmp_path):
    (tmp_path / "plain").write_text("not a folder\n")
    (tmp_path / "block.spice").write_text("* old view\n")
    done = _run(tmp_path / "block.spice", tmp_path / "plain/block.tcl")
    assert done.returncode == 1
    assert (tmp_path / "block.spice").read_text() == "* old view\n"


def test_failed_second_move_puts_the_first_view_back(tmp_path, monkeypatch):
    design = sizes.read(SIZES)
    spice, tcl = tmp_path / "block.spice", tmp_path / "block.tcl"
    spice.write_text("* old view\n")
    real, calls = netlist.os.replace, []

    def replace(source, target):
        calls.append(target)
        if len(calls) == 2:
            raise OSError(28, "No space left on device", str(target))
        real(source, target)

    monkeypatch.setattr(netlist.os, "replace", replace)
    with pytest.raises(netlist.NetlistError, match="block.tcl: No space left on device; neither view was written"):
        netlist.write(design, spice, tcl)
    assert spice.read_text() == "* old view\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["block.spice"]


def test_one_path_for_both_views_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="both name"):
        netlist.write(sizes.read(SIZES), tmp_path / "block", tmp_path / "block")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_sizes_case(case, tmp_path):
    expected = case.read_text().split("\n")[0].removeprefix("# expect: ")
    done, spice, tcl = write_views(case, tmp_path)
    if expected == "ok":
        assert done.returncode == 0, done.stderr
        assert spice.exists() and tcl.exists()
    else:
        assert done.returncode == 1
        assert str(case) in done.stderr and expected in done.stderr, done.stderr
        assert not spice.exists() and not tcl.exists()


def test_every_device_is_one_finger_wide():
    design = sizes.read(SIZES)
    for device in design.devices:
        if device.model != "mim":
            assert device.w == design.unit[f"{device.model}_w"], device.name


def test_cmfb_expands_to_transmission_gates():
    design = sizes.read(SIZES)
    switches = [device for device in design.devices if device.name.startswith("S")]
    assert len(switches) == 32
    for device in switches:
        phase = device.pins["g"]
        if device.model == "nfet":
            assert phase in ("phi1", "phi2")
        else:
            assert phase in ("phi1_b", "phi2_b")
    text = netlist.spice(design, "x")
    assert "XC2P cmfb outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1" in text
    assert "XC1AP c1t_ap c1b_ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1" in text


@pytest.mark.parametrize("side", ["1", "2"])
@pytest.mark.parametrize("kind, sensed, reference", [("N", "xn", "vrefn"), ("P", "xp", "vrefp")])
def test_each_booster_has_a_pair_and_a_sensing_diode(kind, sensed, reference, side):
    devices = {device.name: device for device in sizes.read(SIZES).devices}
    stem = f"MB{kind}{side}"
    sense, inverting, other = devices[f"{stem}S"], devices[f"{stem}A"], devices[f"{stem}B"]
    level = sense.pins["d"]
    assert sense.pins["s"] == f"{sensed}{side}" and sense.pins["g"] == level
    assert inverting.pins["g"] == level and other.pins["g"] == reference
    assert inverting.pins["s"] == other.pins["s"] == devices[f"{stem}T"].pins["d"]
    assert inverting.model == other.model == sense.model
    assert inverting.l == other.l and inverting.fingers == other.fingers
    cascode = devices[f"M{kind}C{side}"]
    assert inverting.pins["d"] == cascode.pins["g"]
    mirror_out, mirror_in = devices[f"{stem}LA"], devices[f"{stem}LB"]
    assert mirror_in.pins["d"] == mirror_in.pins["g"] == mirror_out.pins["g"] == other.pins["d"]
    assert mirror_out.pins["d"] == inverting.pins["d"]
