import math

import numpy as np
import pytest

from polesize.models import ModelError, capacitor_scaling as scaling


def test_bracket_of_equation_3_24():
    # G = 2: G/s + 1 - 1/G = 1 + 0.5 at s = 2
    assert scaling.transconductance(2e-12, 2.0, 1e-9) == pytest.approx(2e-12 * 1.5 / 1e-9, rel=1e-12, abs=0)


def test_input_capacitance_raises_the_gm():
    assert scaling.transconductance(2e-12, 2.0, 1e-9, c_input_f=0.2e-12) > scaling.transconductance(2e-12, 2.0, 1e-9)


def test_long_chain_optimum_by_hand():
    # for an endless chain with G = 2 the figure goes as (s + 4)/((s - 1)(4 - s)), least at s = sqrt(40) - 4
    assert scaling.best_scaling(400) == pytest.approx(math.sqrt(40) - 4, rel=1e-4, abs=0)
    assert scaling.power_figure(3.0, 400) / scaling.power_figure(2.0, 400) == pytest.approx(7 / 6, rel=1e-6, abs=0)


def test_scaling_by_the_stage_gain_beats_none():
    assert scaling.power_figure(2.0, 8) < scaling.power_figure(1.0, 8) == 1.0


def test_power_figure_in_both_orders():
    first, second = scaling.power_figure(np.array([1.5, 3.5]), 8)
    assert list(scaling.power_figure(np.array([3.5, 1.5]), 8)) == [second, first]


def test_following_stages_halve_down_to_the_floor():
    assert list(scaling.stage_capacitors(1e-12, 2.0, 5, 0.1e-12)) == pytest.approx(
        [1e-12, 0.5e-12, 0.25e-12, 0.125e-12, 0.1e-12], rel=1e-12, abs=0)


@pytest.mark.parametrize("arguments", [(math.nan, 2.0, 4), (1e-12, 0.5, 4), (1e-12, 2.0, 0), (1e-12, 2.0, 2.5),
                                       (-1e-12, 2.0, 4), ("1p", 2.0, 4)])
def test_garbled_chain_fails(arguments):
    with pytest.raises(ModelError):
        scaling.stage_capacitors(*arguments)


def test_zero_time_constant_fails():
    with pytest.raises(ModelError, match="tau_s"):
        scaling.transconductance(1e-12, 2.0, 0.0)
