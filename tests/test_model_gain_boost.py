import math

import numpy as np
import pytest

from polesize.models import ModelError, gain_boost

GM = 4e-3
GDS = GM / 15
SIDE = {"gm2": GM, "gds2": GDS, "gds1": GDS}


def test_r_out_by_hand():
    # 1/gds1 + 1/gds2 + (1 + a1)·gm2/(gds1·gds2) = 3750 + 3750 + 29·4e-3/(2.6667e-4)² = 1 638 750 ohm at a1 = 28
    assert gain_boost.r_out(GM, GDS, GDS, 28.0) == pytest.approx(1_638_750.0, rel=1e-9, abs=0)


def test_leading_term_is_the_review_form():
    leading = gain_boost.r_out(GM, GDS, GDS, 28.0) - 2 / GDS
    assert leading == pytest.approx((1 + 28) * GM / (GDS * GDS), rel=1e-9, abs=0)


def test_body_effect_adds_to_the_cascode():
    assert gain_boost.r_out(GM, GDS, GDS, 28.0, gmb2=0.2 * GM) > gain_boost.r_out(GM, GDS, GDS, 28.0)


def half_circuit(gm1, gm2, gds2, gds1, a1, vin, current):
    """Source and output voltage of one side from a nodal solve: input device, boosted cascode, ideal load."""
    # rows are the currents leaving the cascode's source and the output, set equal to what is injected
    conductance = np.array([[gds1 + gm2 * (1 + a1) + gds2, -gds2],
                            [-gm2 * (1 + a1) - gds2, gds2]])
    return np.linalg.solve(conductance, np.array([-gm1 * vin, current]))


def test_r_out_against_a_nodal_solve():
    # 1 A into the output with the input grounded
    assert half_circuit(GM, GM, GDS, GDS, 28.0, 0.0, 1.0)[1] == pytest.approx(gain_boost.r_out(GM, GDS, GDS, 28.0),
                                                                             rel=1e-9, abs=0)


def test_r_out_unchanged_when_gm1_doubles():
    # the gain over gm1 reads the output resistance at both gm1, a little low because the cascode passes slightly
    # less than gm1·vin (r_out/(r_out − 1/gds2) = 1.0023 here)
    r_out = gain_boost.r_out(GM, GDS, GDS, 28.0)
    single = -half_circuit(GM, GM, GDS, GDS, 28.0, 1.0, 0.0)[1] / GM
    double = -half_circuit(2 * GM, GM, GDS, GDS, 28.0, 1.0, 0.0)[1] / (2 * GM)
    assert single == pytest.approx(r_out - 1 / GDS, rel=1e-9, abs=0)
    assert double == pytest.approx(single, rel=1e-9, abs=0)
    assert double == pytest.approx(r_out, rel=0.005, abs=0)
    assert "gm1" not in {symbol.name for symbol in gain_boost.derivation().r_out.free_symbols}


def test_gain_doubles_when_gm1_doubles():
    r_n = gain_boost.r_out(GM, GDS, GDS, 28.0)
    single = gain_boost.differential_gain(GM, r_n, r_n)
    assert gain_boost.differential_gain(2 * GM, r_n, r_n) == pytest.approx(2 * single, rel=1e-12, abs=0)
    # both sides alike, so the differential gain is half of one side's gm1·r_out
    assert single == pytest.approx(GM * r_n / 2, rel=1e-12, abs=0)


def test_booster_gain_for_70_db_is_28():
    # design review R2: 70 dB with gm 4 mS and gm/gds 15 on every device asks a1 = 28 within 10 %
    a1 = gain_boost.a1_needed(10 ** (70 / 20), GM, SIDE, SIDE)
    assert a1 == pytest.approx(28.0, rel=0.10, abs=0)
    r = gain_boost.r_out(GM, GDS, GDS, a1)
    assert 20 * math.log10(gain_boost.differential_gain(GM, r, r)) == pytest.approx(70.0, abs=1e-9)


def test_equation_4_14_as_printed_asks_7000():
    # read as r_out, A1·gm2·gm1/(gds2·gds1) must reach 2·70 dB/gm = 1.58 Mohm per side
    needed = 2 * 10 ** (70 / 20) / GM
    printed_a1 = needed * GDS * GDS / (GM * GM)
    assert 6000 < printed_a1 < 8000
    assert printed_a1 > 200 * gain_boost.a1_needed(10 ** (70 / 20), GM, SIDE, SIDE)


def test_unequal_sides_in_both_orders():
    weak = {"gm2": GM, "gds2": 2 * GDS, "gds1": GDS}
    one = gain_boost.a1_needed(3000.0, GM, SIDE, weak)
    other = gain_boost.a1_needed(3000.0, GM, weak, SIDE)
    assert one == pytest.approx(other, rel=1e-12, abs=0)
    assert one > gain_boost.a1_needed(3000.0, GM, SIDE, SIDE)


def test_gain_met_without_boost_asks_none():
    assert gain_boost.a1_needed(10.0, GM, SIDE, SIDE) == 0.0


@pytest.mark.parametrize("arguments", [
    (math.nan, GDS, GDS, 28.0),
    (GM, -GDS, GDS, 28.0),
    (GM, GDS, 0.0, 28.0),
    (GM, GDS, GDS, -1.0),
    (GM, GDS, GDS, "28"),
])
def test_garbled_r_out_inputs_fail(arguments):
    with pytest.raises(ModelError):
        gain_boost.r_out(*arguments)


def test_missing_side_entry_fails():
    with pytest.raises(ModelError, match="pmos lacks gds1"):
        gain_boost.a1_needed(3000.0, GM, SIDE, {"gm2": GM, "gds2": GDS})
    with pytest.raises(ModelError, match="nmos must map"):
        gain_boost.a1_needed(3000.0, GM, None, SIDE)
