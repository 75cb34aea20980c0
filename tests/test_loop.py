import re
from pathlib import Path

import pytest

from polesize import spice
from decks import control_section, load_script, splice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/loop.spice"
CASE = ROOT / "tests/cases/loop/ideal_loop.spice"
PROBE_MARK = "* probe of benches/loop.spice\n"
CONTROL_MARK = "* control section of benches/loop.spice\n"


def load_check():
    return load_script("loop_check")


def probe_parts(bench):
    """The probe ports and the control section of the loop bench, as written there."""
    ports = [line for line in bench.split("\n") if re.match(r"v(gap|shunt)[pn] ", line)]
    control = control_section(bench)
    if len(ports) != 4 or control is None:
        raise ValueError("loop bench lacks its four probe ports or its control section")
    return "\n".join(ports) + "\n", control


def hand_deck(bench, **params):
    """The ideal case with the bench's own probe and formula spliced in, and some parameters replaced."""
    ports, control = probe_parts(bench)
    return splice(CASE, {PROBE_MARK: ports, CONTROL_MARK: control}, **params)


# beta = 1/2 and 1 pF on each output. With gm = 1.777153 mS the first case has |t| = 1 at 100 MHz, on its second
# pole, and 45 degrees. The second has t = sqrt(2)/(1 + jf/100 MHz) from ro = 1/(2 pi 100 MHz 1 pF), so its
# series and shunt runs both count. Twice the gm moves the first case to x^2 (1 + x^2) = 8 with x = f/100 MHz,
# and a negative gm turns the phase by 180 degrees.
@pytest.mark.parametrize("params, crossover_mhz, pm_deg", [
    ({}, 100.0, 45.0),
    ({"ro": 1591.549, "fpole": 1e15}, 100.0, 135.0),
    ({"gm": "3.554306m"}, 154.02, 32.99),
    ({"gm": "-1.777153m"}, 100.0, 225.0),
], ids=["second_pole", "output_resistance", "twice_gm", "negative_gm"])
def test_probe_reads_the_loop_gain_of_an_ideal_transconductor(tmp_path, params, crossover_mhz, pm_deg):
    figures = spice.values(spice.run(hand_deck(BENCH.read_text(), **params), tmp_path, 30))
    assert figures["crossover_mhz"] == pytest.approx(crossover_mhz, rel=0.005)
    assert figures["pm_deg"] % 360 == pytest.approx(pm_deg, abs=0.5)


def test_hand_case_without_the_bench_control_section_fails():
    bench = BENCH.read_text()
    with pytest.raises(ValueError, match="control section"):
        hand_deck(bench.replace(".control\n", "").replace(".endc\n", ""))


def test_crossover_matches_open_loop_gain_times_feedback_factor(tmp_path):
    check = load_check()
    figures = check.run_decks(ROOT / "netlist/telescopic_ota.spice", "tt", 27, tmp_path)
    assert figures["loop_crossover_mhz"] == pytest.approx(figures["check_crossover_mhz"], rel=check.TOLERANCE)
    assert figures["loop_pm_deg"] == pytest.approx(figures["check_pm_deg"], abs=5)


def test_check_without_raw_file_fails(tmp_path):
    check = load_check()
    with pytest.raises(check.CheckError, match="no such raw file"):
        check.loop_gain(tmp_path / "loop_check.raw")


def test_check_on_garbled_raw_file_fails(tmp_path):
    check = load_check()
    path = tmp_path / "loop_check.raw"
    path.write_bytes(b"Title: cut\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 7\nNo. Points: 141\n"
                     b"Variables:\n\t0\tfrequency\tfrequency\nBinary:\n" + bytes(64))
    with pytest.raises(check.CheckError):
        check.loop_gain(path)


def test_check_without_crossover_fails():
    check = load_check()
    with pytest.raises(check.CheckError, match="never falls"):
        check.crossover([1e3, 1e4, 1e5], [10.0, 5.0, 2.0])
