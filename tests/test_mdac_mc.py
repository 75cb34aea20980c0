import re
from pathlib import Path

import pytest

from polesize import spice
from decks import control_section, load_script, splice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/mdac_mc.spice"
CASE = ROOT / "tests/cases/mdac_mc/levels.spice"
PARAM_MARK = "* parameters of benches/mdac_mc.spice\n"
CONTROL_MARK = "* control section of benches/mdac_mc.spice\n"


def load_studies():
    return load_script("mdac_mc_studies")


def spliced(bench, **params):
    """The fixed-level case with the bench's parameters and control section, some parameters replaced."""
    lines = [line for line in bench.split("\n") if line.startswith((".param", ".csparam"))]
    control = control_section(bench)
    if not lines or control is None:
        raise ValueError("mdac_mc bench lacks its parameters or its control section")
    return splice(CASE, {PARAM_MARK: "\n".join(lines) + "\n", CONTROL_MARK: control}, **params)


# the case holds s at 0.2, -2 and -4 mV at the ends of the first three phi1 phases, so the two periods add
# -2 - 0.64*0.2 = -2.128 and -4 + 0.64*2 = -2.72 mV, and the pair settles at (-2.72 - 0.64*2.128)/(1 - 0.64^2)
def test_figures_of_fixed_levels_by_hand(tmp_path):
    first = -2.0 - 0.64 * 0.2
    second = -4.0 + 0.64 * 2.0
    settled = (second + 0.64 * first) / (1 - 0.64 ** 2)
    figures = spice.values(spice.run(spliced(BENCH.read_text()), tmp_path, 60))
    assert figures["cmfb_shift_mv"] == pytest.approx(settled - 0.2, abs=1e-3)
    assert figures["cmfb_shift_mv"] == pytest.approx(-7.1138, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.3, abs=1e-4)
    assert figures["cm_error_mv"] == pytest.approx(26.2, abs=1e-3)
    assert figures["cm_drift_mv"] == pytest.approx(1.2, abs=1e-3)


def test_common_mode_below_vcm_reads_as_its_magnitude(tmp_path):
    text = spliced(BENCH.read_text(), vcm=1.0524)
    figures = spice.values(spice.run(text, tmp_path, 60))
    assert figures["cm_error_mv"] == pytest.approx(26.2, abs=1e-3)
    assert figures["cm_drift_mv"] == pytest.approx(1.2, abs=1e-3)


def test_run_that_ends_before_the_reading_fails(tmp_path):
    text = spliced(BENCH.read_text()).replace("tend={tread + 0.2n}", "tend={tread - 1n}")
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(text, tmp_path, 60)


def test_probe_that_ends_before_its_second_period_fails(tmp_path):
    text = spliced(BENCH.read_text()).replace("let tprobe = ttwo + 0.1n", "let tprobe = ttwo - 1n")
    assert text != spliced(BENCH.read_text())
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path, 60)


def test_case_without_the_bench_control_section_fails():
    bench = BENCH.read_text()
    with pytest.raises(ValueError, match="control section"):
        spliced(bench.replace(".control\n", "").replace(".endc\n", ""))


def test_replica_offset_lands_on_the_gate_of_the_replica():
    studies = load_studies()
    netlist = (ROOT / "netlist/telescopic_ota.spice").read_text()
    shifted = studies.replica_offset(netlist, 50)
    assert re.search(r"(?m)^XMPR xr cmref_gate vdd vdd ", shifted)
    assert "vreplica cmref_gate cmref 50m\n.ends" in shifted
    assert shifted.count("cmref_gate") == 2


@pytest.mark.parametrize("edit, count", [
    (lambda text: text.replace("XMPR xr cmref ", "XMPR xr vss "), 0),
    (lambda text: text.replace("XMPR xr cmref vdd vdd", "XMPR xr cmref vdd vdd w=1\nXMPX xr cmref vdd vdd"), 2),
], ids=["none", "two"])
def test_replica_offset_needs_exactly_one_replica(edit, count):
    studies = load_studies()
    text = edit((ROOT / "netlist/telescopic_ota.spice").read_text())
    with pytest.raises(studies.StudyError, match=f"^{count} devices"):
        studies.replica_offset(text, 50)
