import math
import re
from pathlib import Path

import pytest

from polesize import spice

ROOT = Path(__file__).resolve().parent.parent


def test_values_reads_printed_and_measured_figures():
    output = "gain_db             =  8.564830e+01\nugf_hz = 3.1e+08 at= 1.0e+09\nReference value :  1.0e+00\nv(outp) = 1.0\n"
    assert spice.values(output) == {"gain_db": 85.6483, "ugf_hz": 3.1e8}


def test_deck_drops_its_own_models_includes_and_temperature():
    text = "title\n.lib other.lib tt\n.include x.spice\n.temp 80\nr1 a 0 1k\n.end"
    lines = spice.deck(text, "ss", -40, [ROOT / "netlist/telescopic_ota.spice"]).split("\n")
    assert lines[0] == "title" and lines[1].endswith("sky130.lib.spice ss") and lines[2] == ".temp -40"
    assert not any(re.match(r"\.(lib other|include x|temp 80)", line) for line in lines)


def test_corner_outside_the_set_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner 'fs'"):
        spice.models("fs")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.models("tt")


def test_kit_under_nokit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.models("tt")


def test_deck_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("bad deck\nr1 a 0\n.control\nop\n.endc\n.end\n", tmp_path)


def test_redefined_subcircuit_fails(tmp_path):
    deck = "two copies\n.subckt cell a\nr1 a 0 1k\n.ends\n.subckt cell a\nr1 a 0 2k\n.ends\nx1 n cell\nv1 n 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="redefinition"):
        spice.run(deck, tmp_path)


def switch_kohm(tmp_path, current):
    text = (ROOT / "doc/first_cut/cmfb_switch.spice").read_text().replace("itest 0 b 1u", f"itest 0 b {current}")
    text = text.replace("/ 1e-6 / 1e3", f"/ {current.replace('u', 'e-6')} / 1e3")
    output = spice.run(spice.deck(text, "ss", -40), tmp_path / current)
    found = spice.values(output)
    found["worst_level_v"] = float(re.search(rf"worst_kohm\s*=\s*{spice.NUMBER}\s+at\s*=\s*({spice.NUMBER})", output).group(1))
    return found


def test_switch_resistance_matches_the_documented_figure_and_a_second_current(tmp_path):
    at_one = switch_kohm(tmp_path, "1u")
    at_tenth = switch_kohm(tmp_path, "0.1u")
    # doc/first_cut.md gives 14.2 kohm at ss -40 C, and a tenth of the test current must read the same resistance
    assert at_one["worst_kohm"] == pytest.approx(14.2, rel=0.01)
    assert at_tenth["worst_kohm"] == pytest.approx(at_one["worst_kohm"], rel=0.03)

    # second simulation: a 10 mV step through the switch at its worst level decays with the deck's time constant,
    # read from the remaining error at 50 and 100 ns after the step on a hundred times c1 (0.732 ns against 0.766)
    level = at_one["worst_level_v"]
    text = (ROOT / "tests/cases/spice/switch_step.spice").read_text().replace("level=1.0", f"level={level:.4f}")
    step = spice.values(spice.run(spice.deck(text, "ss", -40), tmp_path / "step"))
    decay_ns = 50.0 / math.log((level - step["early_v"]) / (level - step["late_v"])) / 100
    assert decay_ns == pytest.approx(at_one["tau_ns"], rel=0.10)


def test_figures_are_read_by_name():
    assert spice.figures("gain = 84.2\nugf = 4.3e8\n", ("ugf",)) == {"ugf": 4.3e8}


@pytest.mark.parametrize("printed, name", [
    ("gain = 84.2\n", "ugf"),
    ("gain = 84.2\nugf = 1e999\n", "ugf"),
    ("gain = nan\nugf = 4.3e8\n", "gain"),
], ids=["missing", "infinite", "garbled"])
def test_missing_or_garbled_figure_fails(printed, name):
    with pytest.raises(spice.SpiceError, match=name):
        spice.figures(printed, ("gain", "ugf"))
