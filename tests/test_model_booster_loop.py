import dataclasses
import math

import numpy as np
import pytest
import sympy as sp

from polesize.models import ModelError, booster, booster_loop

# round numbers, with the second pole at the sensing node
ROUND = dict(gm2=4e-3, gmb2=0.6e-3, gds2=0.1e-3, gds1=0.3e-3, c_x=100e-15, gm_shift=0.5e-3, c_d=50e-15,
             gm_pair=0.5e-3, gm_mirror=1e-3, c_m=20e-15, g_out=10e-6, c_g=100e-15, c_gs=0.0)


def changed(**values):
    return {**ROUND, **values}


def nodal_loop_gain(omega, gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g, c_gs=0.0):
    """T(jω) from a complex nodal solve with 1 A in place of the booster's output current; nodes gate, x, d, tail
    and m, and the current the pair and mirror return."""
    s = 1j * omega
    admittance = np.array([
        [g_out + s * (c_g + c_gs), -s * c_gs, 0, 0, 0],
        [-(gm2 + s * c_gs), gm2 + gmb2 + gds2 + gds1 + gm_shift + s * (c_x + c_gs), -gm_shift, 0, 0],
        [0, -gm_shift, gm_shift + s * c_d, 0, 0],
        [0, 0, -gm_pair, 2 * gm_pair, 0],
        [0, 0, 0, -gm_pair, gm_mirror + s * c_m],
    ], dtype=complex)
    gate, x, d, tail, m = np.linalg.solve(admittance, np.array([1, 0, 0, 0, 0], dtype=complex))
    return gm_mirror * m + gm_pair * (d - tail)


def unbridged_loop_gain(omega, gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g, c_gs=0.0):
    """T(jω) of the model before c_gs: 1 V on the cascode gate, nodes x, d, tail, m and the returned output."""
    assert c_gs == 0.0
    s = 1j * omega
    admittance = np.array([
        [gm2 + gmb2 + gds2 + gds1 + gm_shift + s * c_x, -gm_shift, 0, 0, 0],
        [-gm_shift, gm_shift + s * c_d, 0, 0, 0],
        [0, -gm_pair, 2 * gm_pair, 0, 0],
        [0, 0, -gm_pair, gm_mirror + s * c_m, 0],
        [0, gm_pair, -gm_pair, gm_mirror, g_out + s * c_g],
    ], dtype=complex)
    injected = np.array([gm2, 0, 0, 0, 0], dtype=complex)
    return -np.linalg.solve(admittance, injected)[4]


def test_derivation_gives_the_follower_times_the_booster_gain_and_the_mirror_doublet():
    made = booster_loop.derivation()
    names = "gm2 gmb2 gds2 gds1 c_x gm_shift c_d gm_pair gm_mirror c_m g_out c_g c_gs"
    gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g, c_gs = sp.symbols(names,
                                                                                                   positive=True)
    conductance = gm2 + gmb2 + gds1 + gds2
    follower = gm2 / conductance
    assert sp.simplify(made.dc_gain - follower * gm_pair / g_out) == 0
    assert sp.simplify(made.follower_gain - follower) == 0
    assert sp.simplify(made.unity_gain_estimate - made.dc_gain * g_out / (c_g + c_gs * (1 - follower))) == 0
    assert sp.simplify(made.mirror_pole - gm_mirror / c_m) == 0
    assert sp.simplify(made.mirror_zero - 2 * gm_mirror / c_m) == 0
    assert sp.simplify(made.follower_lead - c_gs / gm2) == 0
    # the inner pair with the gate held: product G·gm_shift/((c_x + c_gs)·c_d)
    product = made.inner_poles[0] * made.inner_poles[1]
    assert sp.simplify(product - conductance * gm_shift / ((c_x + c_gs) * c_d)) == 0


def test_derivation_loads_the_output_with_c_gs_times_one_less_the_follower_gain():
    # the node cubic over the held inner pair Q is g_out + s·c_g + s·c_gs·(1 − A_x(s)), with
    # A_x = (gm2 + s·c_gs)·(gm_shift + s·c_d)/Q
    made = booster_loop.derivation()
    names = "gm2 gmb2 gds2 gds1 c_x gm_shift c_d g_out c_g c_gs"
    gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, g_out, c_g, c_gs = sp.symbols(names, positive=True)
    s = sp.Symbol("s")
    conductance = gm2 + gmb2 + gds1 + gds2
    held = (conductance + gm_shift + s * (c_x + c_gs)) * (gm_shift + s * c_d) - gm_shift**2
    follower = (gm2 + s * c_gs) * (gm_shift + s * c_d) / held
    cubic = sum(term * s**power for power, term in enumerate(made.node_polynomial)) * g_out * conductance * gm_shift
    assert sp.simplify(cubic / held - (g_out + s * c_g + s * c_gs * (1 - follower))) == 0


def test_derivation_without_c_gs_is_the_model_before_it():
    names = "gm2 gmb2 gds2 gds1 c_x gm_shift c_d gm_pair gm_mirror c_m g_out c_g c_gs"
    gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g, c_gs = sp.symbols(names,
                                                                                                   positive=True)
    s, v_gate, v_x, v_d, v_tail, v_m, v_return = sp.symbols("s v_gate v_x v_d v_tail v_m v_return")
    nodes = [
        sp.Eq(gm2 * (v_gate - v_x) - gmb2 * v_x - gds2 * v_x + gm_shift * (v_d - v_x), s * c_x * v_x + gds1 * v_x),
        sp.Eq(0, s * c_d * v_d + gm_shift * (v_d - v_x)),
        sp.Eq(gm_pair * (v_d - v_tail) + gm_pair * (0 - v_tail), 0),
        sp.Eq(-gm_mirror * v_m - gm_pair * (0 - v_tail), s * c_m * v_m),
        sp.Eq(-gm_mirror * v_m - gm_pair * (v_d - v_tail), (s * c_g + g_out) * v_return),
    ]
    solved = sp.solve(nodes, [v_x, v_d, v_tail, v_m, v_return], dict=True)[0]
    before = -solved[v_return] / v_gate
    assert sp.simplify(booster_loop.derivation().loop_gain.subs(c_gs, 0) - before) == 0


def test_round_point_by_hand():
    # follower gain 4 / (4 + 0.6 + 0.3 + 0.1) = 0.8, booster gain 0.5 mS / 10 uS = 50, T0 = 40
    # one pole: ω4 = T0·g_out/c_g = 40 · 10 uS / 100 fF = 4.0e9 rad/s
    # node poles: sensing 0.5 mS / 50 fF = 1.0e10, cascode source (5 + 0.5) mS / 100 fF = 5.5e10,
    # mirror 1 mS / 20 fF = 5.0e10, mirror zero 1.0e11 rad/s
    # phase margin 180 − atan(40) − atan(0.4) − atan(4/55) − atan(4/50) + atan(4/100)
    #   = 180 − 88.57 − 21.80 − 4.16 − 4.57 + 2.29 = 63.2°
    result = booster_loop.loop(**ROUND)
    assert result.dc_gain == pytest.approx(40.0, rel=1e-9)
    assert result.unity_gain == pytest.approx(4.0e9, rel=0.15)
    assert result.second_pole == pytest.approx(1.0e10, rel=0.2)
    assert result.second_node == "sensing"
    assert result.dominant_node == "output"
    assert result.phase_margin == pytest.approx(63.2, abs=3.0)
    assert result.zero == pytest.approx(1.0e11, rel=1e-12)


@pytest.mark.parametrize("c_gs", [0.0, 50e-15])
def test_loop_gain_against_a_nodal_solve(c_gs):
    for omega in (0.0, 1e8, 3.68e9, 2e10, 1e11):
        expected = nodal_loop_gain(omega, **{**ROUND, "c_gs": c_gs})
        assert booster_loop.loop_gain(omega, **{**ROUND, "c_gs": c_gs}) == pytest.approx(expected, rel=1e-9)


# the last case has a complex pair of poles
@pytest.mark.parametrize("values", [dict(c_gs=0.0), dict(c_gs=50e-15), dict(c_gs=200e-15, c_x=20e-15),
                                    dict(c_gs=60e-15, c_g=150e-15, c_d=120e-15, c_m=110e-15),
                                    dict(c_gs=100e-15, c_g=10e-15, c_x=10e-15, c_d=1e-12)])
def test_unity_gain_and_phase_margin_against_a_nodal_solve(values):
    inputs = changed(**values)
    result = booster_loop.loop(**inputs)
    gain = nodal_loop_gain(result.unity_gain, **inputs)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180.0 + math.degrees(np.angle(gain)) == pytest.approx(result.phase_margin, abs=1e-6)


def test_no_c_gs_is_the_model_before_it():
    # ROUND through the model before c_gs: ω4 3.680545006920724e9, second pole 8.91504716985849e9 rad/s at the
    # sensing node, phase margin 63.266454664346°
    result = booster_loop.loop(**ROUND)
    assert ROUND["c_gs"] == 0.0
    assert result.unity_gain == pytest.approx(3.680545006920724e9, rel=1e-12)
    assert result.second_pole == pytest.approx(8.91504716985849e9, rel=1e-12)
    assert result.phase_margin == pytest.approx(63.266454664346, abs=1e-9)
    assert [node for _, node in result.poles] == ["output", "sensing", "mirror", "cascode source"]
    assert result.poles[0][0] == pytest.approx(1e8, rel=1e-12)
    assert result.follower_zero == math.inf
    for omega in (0.0, 1e8, 3.68e9, 2e10, 1e11):
        assert booster_loop.loop_gain(omega, **ROUND) == pytest.approx(unbridged_loop_gain(omega, **ROUND), rel=1e-12)


def test_c_gs_seen_through_the_follower_by_hand():
    # inner nodes a thousand times faster; the output sees c_g + c_gs·(1 − A_x) = 100 + 50·(1 − 0.8) = 110 fF, so
    # ω4 = 40 · 10 uS / 110 fF = 3.636e9 rad/s, against 4.0e9 without c_gs and 2.667e9 with all of it in c_g.
    # The output pole is 10 uS / 110 fF = 9.09e7, the gate-source mode G/c_gs + (G − gm2)/c_g = 1.1e11 and the
    # follower zero gm2/c_gs = 8e10 rad/s, so the phase margin is
    # 180 − atan(40) − atan(3.636/110) + atan(3.636/80) = 180 − 88.57 − 1.89 + 2.60 = 92.14°
    fast = changed(c_x=0.1e-15, c_d=0.05e-15, c_m=0.02e-15, c_gs=50e-15)
    result = booster_loop.loop(**fast)
    assert result.unity_gain == pytest.approx(40 * 10e-6 / 110e-15, rel=1e-3)
    assert result.poles[0] == (pytest.approx(10e-6 / 110e-15, rel=1e-3), "output")
    assert result.second_pole == pytest.approx(1.1e11, rel=0.02)
    assert result.follower_zero == pytest.approx(8e10, rel=1e-12)
    assert result.phase_margin == pytest.approx(92.14, abs=0.1)


def test_c_gs_lies_between_none_and_all_of_it_in_c_g():
    # the source keeps 150 fF with the gate held in all three
    bridged = booster_loop.loop(**changed(c_gs=50e-15)).unity_gain
    whole = booster_loop.loop(**changed(c_g=150e-15, c_x=150e-15)).unity_gain
    none = booster_loop.loop(**changed(c_x=150e-15)).unity_gain
    assert whole < bridged < none


def test_bridge_share_is_its_energy_in_a_reciprocal_network():
    # with gm2 left out of the node matrix the network is an RC ladder, so the left and right null vectors agree
    # and the shares are energies, the bridge's C·|v_g − v_x|² split between its two nodes
    inputs = changed(c_gs=80e-15)
    checked = dict(zip(booster_loop.INPUTS, (float(inputs[name]) for name in booster_loop.INPUTS)))
    conductance = np.array([[10e-6, 0, 0], [0, 1.5e-3, -0.5e-3], [0, -0.5e-3, 0.5e-3]])
    capacitance = np.array([[180e-15, -80e-15, 0], [-80e-15, 180e-15, 0], [0, 0, 50e-15]])
    rates, vectors = np.linalg.eig(np.linalg.solve(capacitance, conductance))
    for rate, vector in zip(rates.real, vectors.T.real):
        shares = booster_loop._shares(conductance, capacitance, checked, -rate)
        bridge = 80e-15 * (vector[0] - vector[1]) ** 2
        energies = np.array([100e-15 * vector[0] ** 2 + bridge / 2, 100e-15 * vector[1] ** 2 + bridge / 2,
                             50e-15 * vector[2] ** 2])
        assert shares == pytest.approx(energies / energies.sum(), abs=1e-9)


def test_a_large_cascode_source_following_the_gate_leaves_the_output_pole_its_name():
    result = booster_loop.loop(**changed(c_d=5e-15, c_x=1e-12, c_gs=50e-15))
    assert result.dominant_node == "output"
    assert result.second_node == "cascode source"


def test_far_inner_poles_leave_one_pole_and_90_degrees():
    # with every inner node a thousand times faster, ω4 is 0.8 · 0.5 mS / 100 fF = 4.0e9 rad/s, as from booster,
    # and the phase margin 180 − atan(4e9/1e8) = 91.43°
    fast = changed(c_x=0.1e-15, c_d=0.05e-15, c_m=0.02e-15)
    result = booster_loop.loop(**fast)
    assert result.unity_gain == pytest.approx(booster.unity_gain(0.8 * 0.5e-3, 100e-15), rel=1e-3)
    assert result.phase_margin == pytest.approx(91.43, abs=0.1)


@pytest.mark.parametrize("values, node", [
    (dict(c_d=50e-15, c_m=20e-15), "sensing"),
    (dict(c_d=5e-15, c_m=200e-15), "mirror"),
    (dict(c_d=5e-15, c_x=1e-12), "cascode source"),
])
def test_second_pole_is_the_lowest_after_the_dominant_in_either_order(values, node):
    result = booster_loop.loop(**changed(**values))
    assert result.second_node == node
    assert result.second_pole == result.poles[1][0] == min(pole for pole, _ in result.poles[1:])
    names = [name for _, name in result.poles]
    assert sorted(names) == ["cascode source", "mirror", "output", "sensing"]


def test_dominant_pole_away_from_the_output():
    # 10 uS / 10 fF = 1e9 at the output lies above the mirror's 1 mS / 10 pF = 1e8
    result = booster_loop.loop(**changed(c_g=10e-15, c_m=10e-12))
    assert result.dominant_node == "mirror"
    assert result.second_node == "output"
    assert result.second_pole == pytest.approx(1e9, rel=1e-12)


def test_slower_second_pole_costs_phase_margin():
    margins = [booster_loop.loop(**changed(c_d=c_d)).phase_margin for c_d in (25e-15, 50e-15, 100e-15, 200e-15)]
    assert margins == sorted(margins, reverse=True)


def test_loop_gain_not_above_one_has_no_unity_gain_frequency():
    # T0 = 0.8 · gm_pair/g_out, which is exactly 1 at g_out = 0.8·gm_pair
    with pytest.raises(ModelError, match="loop gain at DC"):
        booster_loop.loop(**changed(g_out=0.8 * 0.5e-3))
    assert booster_loop.loop(**changed(g_out=0.8 * 0.5e-3 * (1 - 1e-6))).unity_gain > 0


def test_loop_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        booster_loop.loop(**ROUND).unity_gain = 0.0


@pytest.mark.parametrize("name", ["gmb2", "gds2", "gds1", "c_gs"])
def test_zero_is_allowed_where_a_term_may_vanish(name):
    assert booster_loop.loop(**changed(**{name: 0.0})).unity_gain > 0
    with pytest.raises(ModelError, match=name):
        booster_loop.loop(**changed(**{name: -1e-18}))


@pytest.mark.parametrize("name", ["gm2", "c_x", "gm_shift", "c_d", "gm_pair", "gm_mirror", "c_m", "g_out", "c_g"])
def test_zero_is_refused_and_the_least_positive_value_taken(name):
    with pytest.raises(ModelError, match=name):
        booster_loop.loop(**changed(**{name: 0.0}))
    booster_loop.loop_gain(1e9, **changed(**{name: 1e-300}))


@pytest.mark.parametrize("name", booster_loop.INPUTS)
@pytest.mark.parametrize("value", [math.nan, math.inf, -1e-3, "4m", None, [], [1e-3, 2e-3]])
def test_bad_input_fails_with_its_name(name, value):
    with pytest.raises(ModelError, match=name):
        booster_loop.loop(**changed(**{name: value}))


@pytest.mark.parametrize("omega", [-1.0, math.nan, "1G", None])
def test_bad_frequency_fails_with_its_name(omega):
    with pytest.raises(ModelError, match="omega"):
        booster_loop.loop_gain(omega, **ROUND)
