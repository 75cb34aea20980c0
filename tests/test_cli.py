from pathlib import Path

import pytest

from polesize import cli, spice

ROOT = Path(__file__).resolve().parent.parent


class FixedSpice:
    """Stands in for ngspice with fixed output and records every run started."""

    def __init__(self):
        self.output = ""
        self.started = []

    def run(self, text, folder, timeout_s=300):
        self.started.append(folder)
        return self.output


@pytest.fixture
def printed(monkeypatch):
    fixed = FixedSpice()
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(spice, "run", fixed.run)
    return fixed


def step(*arguments):
    return cli.main(["step", "--include", "netlist/telescopic_ota.spice", *arguments])


@pytest.mark.parametrize("settle, verdict", [(7.99, "within"), (8.0, "within"), (8.01, "above")])
def test_step_line_against_the_limit(printed, capsys, settle, verdict):
    printed.output = f"settle_ns = {settle}\novershoot_mv = 199.04\nstart_v = -0.5\nfinal_v = 0.5\n"
    assert step("--corner", "ss", "--temp", "125") == 0
    assert capsys.readouterr().out == (f"ss 125 C: settle_ns {settle:.2f} ns against the settling limit of 8 ns "
                                       f"({verdict}), overshoot_mv 199.0 mV\n")


@pytest.mark.parametrize("output, missing", [("overshoot_mv = 3\n", "settle_ns"), ("settle_ns = 3\n", "overshoot_mv"),
                                             ("start_v = -0.5\n", "settle_ns or overshoot_mv")])
def test_step_without_its_figures_fails(printed, capsys, output, missing):
    printed.output = output
    assert step() == 1
    assert capsys.readouterr().err == f"polesize step: doc/layout/step.spice printed no {missing}\n"


def test_step_with_no_figure_at_all_fails(printed, capsys):
    printed.output = "Note: no figures\n"
    assert step() == 1
    assert "printed no 'name = number' line" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["deck", "step"])
@pytest.mark.parametrize("temp", ["1000", "125.1", "-40.1", "nan"])
def test_temperature_outside_the_specification_fails_before_ngspice(printed, capsys, command, temp):
    arguments = [command, "doc/layout/step.spice", "--temp", temp]
    assert cli.main(arguments) == 1
    assert capsys.readouterr().err == (f"polesize {command}: --temp {float(temp):g} C is outside -40 to 125 C, the "
                                       "temperatures of specs/first_stage.toml\n")
    assert printed.started == []


@pytest.mark.parametrize("temp", ["125", "-40"])
def test_temperature_at_the_ends_runs(printed, capsys, temp):
    printed.output = "gain_db = 80\n"
    assert cli.main(["deck", "benches/ac.spice", "--temp", temp]) == 0
    assert capsys.readouterr().out == "gain_db = 80\n"
    assert len(printed.started) == 1


def test_deck_with_an_unreadable_specification_fails(printed, capsys):
    assert cli.main(["deck", "benches/ac.spice", "--spec", "tests/cases/absent.toml"]) == 1
    assert capsys.readouterr().err.startswith("polesize deck: ")
    assert printed.started == []
