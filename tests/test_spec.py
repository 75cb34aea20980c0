import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from polesize import spec

ROOT = Path(__file__).resolve().parent.parent
FIRST = ROOT / "specs/first_stage.toml"
LOCKED = ROOT / "signoff/telescopic_ota.limits.toml"
SPEC_CASES = sorted((ROOT / "tests/cases/spec").glob("*.toml"))
LIMITS_CASES = sorted((ROOT / "tests/cases/limits").glob("*.toml"))


def check_case(case, reading):
    expected = case.read_text().split("\n")[0].removeprefix("# expect: ")
    if expected == "ok":
        assert isinstance(reading(), spec.Stage)
        return
    with pytest.raises(spec.SpecError) as raised:
        reading()
    message = str(raised.value)
    assert str(case) in message and expected in message, message


@pytest.mark.parametrize("case", SPEC_CASES, ids=[case.stem for case in SPEC_CASES])
def test_spec_case(case):
    check_case(case, lambda: spec.read(case, root=ROOT))


@pytest.mark.parametrize("case", LIMITS_CASES, ids=[case.stem for case in LIMITS_CASES])
def test_limits_case(case, tmp_path):
    named = 'limits = "signoff/telescopic_ota.limits.toml"'
    text = FIRST.read_text()
    assert named in text
    stage = tmp_path / "stage.toml"
    stage.write_text(text.replace(named, f'limits = "{case.relative_to(ROOT)}"'))
    check_case(case, lambda: spec.read(stage, root=ROOT))


def test_first_stage_reads_in_si_units():
    stage = spec.read(FIRST, root=ROOT)
    assert (stage.block, stage.kit, stage.bits_after) == ("telescopic_ota", "sky130", 8)
    assert stage.cs_f == stage.cf_f == 1e-12 and stage.load_f == 5e-13
    assert stage.sample_rate_hz == 5e7 and stage.supply_v == 1.8
    assert stage.reference_v == 0.5 and stage.full_scale_vpp == 1.0
    assert stage.limits_path == LOCKED
    assert len(stage.points()) == 9
    assert stage.points()[:4] == (("tt", -40.0), ("tt", 27.0), ("tt", 125.0), ("ss", -40.0))
    assert stage.corners[1] == spec.Corner("ss", "ss", "high", "high")
    assert stage.corners[0].res is None and stage.corners[0].cap is None
    with pytest.raises(dataclasses.FrozenInstanceError):
        stage.cs_f = 2e-12


def test_locked_limits_rows():
    limits = spec.read(FIRST, root=ROOT).limits
    assert limits.kit == "sky130"
    assert [corner.vdd_v for corner in limits.corners] == [1.8, 1.8, 1.8]
    assert limits.temperatures == (-40, 27, 125)
    offset = limits.row("offset_mismatch")
    assert (offset.max, offset.unit, offset.samples, offset.statistic, offset.stretch) == (3, "mV", 40, "sigma", True)
    assert limits.row("dc_gain").temperatures == (-40, 27, 125) and limits.row("dc_gain").max is None
    with pytest.raises(spec.SpecError, match="spec.gain: no such row"):
        limits.row("gain")


def test_reading_leaves_both_files_alone():
    before = [(path.read_bytes(), path.stat().st_mtime_ns) for path in (FIRST, LOCKED)]
    spec.read(FIRST, root=ROOT)
    assert [(path.read_bytes(), path.stat().st_mtime_ns) for path in (FIRST, LOCKED)] == before


def test_missing_specification(tmp_path):
    with pytest.raises(spec.SpecError, match="absent.toml: no such specification file"):
        spec.read(tmp_path / "absent.toml")


def test_limits_path_is_taken_from_the_root(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(spec.SpecError, match="limits: no such limits file 'signoff/telescopic_ota.limits.toml'"):
        spec.read(FIRST)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "polesize", "spec", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_stage_corners_and_rows():
    done = command("specs/first_stage.toml")
    assert done.returncode == 0, done.stderr
    lines = [" ".join(line.split()) for line in done.stdout.split("\n")]
    assert "sample rate 50 MS/s" in lines and "full scale, differential 1 Vpp" in lines
    assert "ss ss high high" in lines and "tt tt nominal nominal" in lines
    assert "offset_mismatch mdac_mc.offset_mv - 3 mV corner 40 sigma yes" in lines
    assert sum(line.startswith("dc_gain ") for line in lines) == 1


def test_command_fails_on_stderr():
    case = "tests/cases/spec/cs_wrong_unit.toml"
    done = command(case)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr == f"polesize spec: {case}: stage.cs: '1 pV' has the unit V, a capacitance needs F (such as '1 pF')\n"
