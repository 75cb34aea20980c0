import dataclasses

import pytest
import sympy as sp

from polesize.models import ModelError, booster, booster_loop

BETA = 0.45
OMEGA5 = 4e-3 / 1.3e-12
LOWER = BETA * OMEGA5
OMEGA6 = 1.15e10


def test_derivation_gives_gm_over_c_and_equation_4_21():
    made = booster.derivation()
    gm, load, gm2, gmb2, c_node = sp.symbols("gm load gm2 gmb2 c_node", positive=True)
    assert sp.simplify(made.unity_gain - gm / load) == 0
    assert sp.simplify(made.cascode_pole - (gm2 + gmb2) / c_node) == 0


def test_closed_loop_bandwidth_by_hand():
    # ω5 = 4 mS / 1.3 pF = 3.0769e9 rad/s, β·ω5 = 0.45 * 3.0769e9 = 1.3846e9 rad/s
    omega5 = booster.unity_gain(4e-3, 1.3e-12)
    assert omega5 == pytest.approx(3.0769e9, rel=1e-4)
    assert booster.placement(BETA, omega5, 3e9, OMEGA6).lower == pytest.approx(1.3846e9, rel=1e-4)


def test_booster_unity_gain_and_cascode_pole_by_hand():
    # 100 uS into 40 fF is 2.5e9 rad/s, and (2 mS + 0.3 mS) / 0.2 pF = 1.15e10 rad/s
    assert booster.unity_gain(100e-6, 40e-15) == pytest.approx(2.5e9, rel=1e-12)
    assert booster.cascode_pole(2e-3, 0.3e-3, 0.2e-12) == pytest.approx(1.15e10, rel=1e-12)
    assert booster.cascode_pole(2e-3, 0.0, 0.2e-12) == pytest.approx(1.0e10, rel=1e-12)


def test_inside_the_window_holds_with_its_margins():
    # margins 3e9 / 1.3846e9 = 2.1667 and 1.15e10 / 3e9 = 3.8333
    result = booster.placement(BETA, OMEGA5, 3e9, OMEGA6)
    assert result.holds and result.fails is None and result.factor is None
    assert result.lower_margin == pytest.approx(2.1667, rel=1e-4)
    assert result.upper_margin == pytest.approx(3.8333, rel=1e-4)
    assert result.margin == pytest.approx(2.1667, rel=1e-4)
    assert result.upper == OMEGA6 and result.omega4 == 3e9


def test_just_past_the_lower_bound_fails():
    result = booster.placement(BETA, OMEGA5, LOWER * (1 - 1e-6), OMEGA6)
    assert not result.holds and result.fails == "lower"
    assert result.factor == pytest.approx(1 / (1 - 1e-6), rel=1e-12)
    assert "faster" in result.message


def test_just_inside_the_lower_bound_holds():
    assert booster.placement(BETA, OMEGA5, LOWER * (1 + 1e-6), OMEGA6).holds


def test_just_past_the_upper_bound_fails():
    result = booster.placement(BETA, OMEGA5, OMEGA6 * (1 + 1e-6), OMEGA6)
    assert not result.holds and result.fails == "upper"
    assert result.factor == pytest.approx(1 + 1e-6, rel=1e-12)
    assert "slower" in result.message


def test_just_inside_the_upper_bound_holds():
    assert booster.placement(BETA, OMEGA5, OMEGA6 * (1 - 1e-6), OMEGA6).holds


def test_equality_at_either_bound_fails():
    assert booster.placement(0.5, 2e9, 1e9, 4e9).fails == "lower"
    assert booster.placement(0.5, 2e9, 4e9, 4e9).fails == "upper"


def test_empty_window_fails_whatever_the_booster():
    # β·ω5 = 0.5 * 4e9 = 2e9 is above ω6 = 1e9, so no ω4 fits; it must open by 2e9 / 1e9 = 2
    for omega4 in (0.5e9, 1.5e9, 3e9):
        result = booster.placement(0.5, 4e9, omega4, 1e9)
        assert not result.holds and result.fails == "window"
        assert result.factor == pytest.approx(2.0, rel=1e-12)
        assert "no ω4 fits" in result.message
    assert booster.placement(0.5, 2e9, 1e9, 1e9).fails == "window"


def test_beta_of_one_is_allowed():
    assert booster.placement(1.0, 1e9, 2e9, 4e9).holds


def test_worst_picks_the_least_margin_in_both_orders():
    nmos = booster.placement(BETA, OMEGA5, 3e9, OMEGA6)
    pmos = booster.placement(BETA, OMEGA5, 8e9, OMEGA6)
    # pmos margin 1.15e10 / 8e9 = 1.4375 is below the nmos margin 2.1667
    assert booster.worst([nmos, pmos]) is pmos
    assert booster.worst([pmos, nmos]) is pmos
    failing = booster.placement(BETA, OMEGA5, 1e9, OMEGA6)
    assert booster.worst([failing, nmos, pmos]) is failing
    assert booster.worst([nmos, pmos, failing]) is failing


def test_worst_returns_the_first_of_equal_margins():
    first = booster.placement(0.5, 2e9, 2e9, 4e9)
    second = booster.placement(0.5, 2e9, 2e9, 4e9)
    assert booster.worst([first, second]) is first
    assert booster.worst([second, first]) is second


def test_placement_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        booster.placement(BETA, OMEGA5, 3e9, OMEGA6).holds = False


@pytest.mark.parametrize("name, arguments", [
    ("beta", (0.0, OMEGA5, 3e9, OMEGA6)),
    ("beta", (1.0 + 1e-9, OMEGA5, 3e9, OMEGA6)),
    ("beta", (-0.45, OMEGA5, 3e9, OMEGA6)),
    ("beta", (float("nan"), OMEGA5, 3e9, OMEGA6)),
    ("beta", ("0.45", OMEGA5, 3e9, OMEGA6)),
    ("omega5", (BETA, 0.0, 3e9, OMEGA6)),
    ("omega5", (BETA, [OMEGA5, OMEGA5], 3e9, OMEGA6)),
    ("omega4", (BETA, OMEGA5, -3e9, OMEGA6)),
    ("omega4", (BETA, OMEGA5, None, OMEGA6)),
    ("omega4", (BETA, OMEGA5, [], OMEGA6)),
    ("omega6", (BETA, OMEGA5, 3e9, float("inf"))),
    ("omega6", (BETA, OMEGA5, 3e9, float("nan"))),
])
def test_bad_placement_input_fails_with_its_name(name, arguments):
    with pytest.raises(ModelError, match=name):
        booster.placement(*arguments)


@pytest.mark.parametrize("name, call", [
    ("gm", lambda: booster.unity_gain(0.0, 1e-12)),
    ("gm", lambda: booster.unity_gain("4m", 1e-12)),
    ("load", lambda: booster.unity_gain(4e-3, -1e-12)),
    ("load", lambda: booster.unity_gain(4e-3, float("nan"))),
    ("gm2", lambda: booster.cascode_pole(0.0, 0.3e-3, 0.2e-12)),
    ("gmb2", lambda: booster.cascode_pole(2e-3, -0.3e-3, 0.2e-12)),
    ("c_node", lambda: booster.cascode_pole(2e-3, 0.3e-3, 0.0)),
    ("c_node", lambda: booster.cascode_pole(2e-3, 0.3e-3, [])),
])
def test_bad_helper_input_fails_with_its_name(name, call):
    with pytest.raises(ModelError, match=name):
        call()


@pytest.mark.parametrize("placements", [[], "lower", None, [0.5], booster.placement(BETA, OMEGA5, 3e9, OMEGA6)])
def test_worst_of_nothing_or_of_something_else_fails(placements):
    with pytest.raises(ModelError, match="placements"):
        booster.worst(placements)


LOOP = dict(gm2=4e-3, gmb2=0.6e-3, gds2=0.1e-3, gds1=0.3e-3, c_x=100e-15, gm_shift=0.5e-3, c_d=50e-15, gm_pair=0.5e-3,
            gm_mirror=1e-3, c_m=20e-15, g_out=10e-6, c_g=100e-15, c_gs=0.0)


def test_loop_placement_reads_omega4_from_the_booster_loop():
    loop = booster_loop.loop(**LOOP)
    result = booster.loop_placement(BETA, OMEGA5, loop, OMEGA6)
    assert result == booster.placement(BETA, OMEGA5, loop.unity_gain, OMEGA6)
    assert result.holds and result.omega4 == loop.unity_gain


def test_loop_placement_fails_for_a_loaded_booster_output():
    # a fourfold c_g takes ω4 from 3.7e9 to 0.99e9 rad/s, below β·ω5 = 1.3846e9 rad/s
    loop = booster_loop.loop(**{**LOOP, "c_g": 400e-15})
    assert loop.unity_gain < LOWER
    assert booster.loop_placement(BETA, OMEGA5, loop, OMEGA6).fails == "lower"


@pytest.mark.parametrize("loop", [3e9, None, "loop", LOOP])
def test_loop_placement_refuses_anything_but_a_loop(loop):
    with pytest.raises(ModelError, match="loop"):
        booster.loop_placement(BETA, OMEGA5, loop, OMEGA6)
