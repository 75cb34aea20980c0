import math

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


def test_r_out_unchanged_when_gm1_doubles():
    # the input device's gm sets the gain and leaves the output resistance alone
    r_n = gain_boost.r_out(GM, GDS, GDS, 28.0)
    single = gain_boost.differential_gain(GM, r_n, r_n)
    double = gain_boost.differential_gain(2 * GM, r_n, r_n)
    assert gain_boost.r_out(GM, GDS, GDS, 28.0) == r_n
    assert double == pytest.approx(2 * single, rel=1e-12, abs=0)
    assert "gm1" not in {symbol.name for symbol in gain_boost.derivation().r_out.free_symbols}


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
