from pathlib import Path

import pytest

from decks import load_script

ROOT = Path(__file__).resolve().parent.parent


def study():
    return load_script("mdac_common_mode")


def test_study_deck_saves_the_island_and_sets_the_hold():
    text = study().study_deck((ROOT / "benches/mdac.spice").read_text(), 0.5)
    assert "save v(cmfb) v(xdut.cmref) v(xinp) v(xinn) v(outp) v(outn)" in text
    assert "vhold=0.5 " in text
    assert text.index("meas tran s_phi2") > text.index("\nrun\n")


@pytest.mark.parametrize("line", ["run", ".param vref=0.5 vhold=-0.5 vin=0 d=-1"], ids=["run", "vhold"])
def test_bench_without_a_line_it_edits_fails(line):
    module = study()
    bench = (ROOT / "benches/mdac.spice").read_text().replace(line + "\n", "\n", 1)
    with pytest.raises(module.StudyError, match="lacks"):
        module.study_deck(bench, 0.5)
