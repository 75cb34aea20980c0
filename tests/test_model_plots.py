import dataclasses
from pathlib import Path

import pytest

from polesize import model_plots, spec

ROOT = Path(__file__).resolve().parent.parent


def stage_with_settling(**change):
    stage = spec.read(ROOT / "specs/first_stage.toml", root=ROOT)
    rows = tuple(dataclasses.replace(row, **change) if row.name == "settling" else row for row in stage.limits.rows)
    return dataclasses.replace(stage, limits=dataclasses.replace(stage.limits, rows=rows))


def test_settling_note_names_the_target_and_the_limit(tmp_path):
    model_plots.write(tmp_path, stage_with_settling())
    note = (tmp_path / "settling_vs_tail.txt").read_text()
    assert ("The 6.5 ns line is the sizing target of the plan (polesize-ota architecture, Sizing flow), not a limit. "
            "It lies below the 8 ns limit of the specification's settling row") in note


def test_settling_limit_follows_the_row(tmp_path):
    model_plots.write(tmp_path, stage_with_settling(max=7.5))
    assert "below the 7.5 ns limit of the specification's settling row" in (tmp_path / "settling_vs_tail.txt").read_text()


@pytest.mark.parametrize("change", [{"max": None, "min": 1.0}, {"unit": "us"}])
def test_settling_row_without_a_maximum_in_ns_fails(tmp_path, change):
    with pytest.raises(spec.SpecError, match="the settling row holds no maximum in ns"):
        model_plots.write(tmp_path, stage_with_settling(**change))
