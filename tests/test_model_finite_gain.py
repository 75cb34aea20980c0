import math

import numpy as np
import pytest

from decks import load_script
from polesize.models import ModelError, finite_gain


def test_residue_gain_is_equation_3_2():
    # 2/(1 + 2/1000) = 1.996008
    assert finite_gain.residue_gain(1000.0) == pytest.approx(2 / (1 + 2 / 1000), rel=1e-12, abs=0)


def test_input_capacitance_lowers_beta():
    # cs = cf = 1, cp = 0.2: beta = 1/2.2, gain error 1/(1 + 1000/2.2) = 2.195e-3
    assert finite_gain.gain_error(1000.0, 1.0, 1.0, 0.2) == pytest.approx(1 / (1 + 1000 / 2.2), rel=1e-12, abs=0)


def test_ideal_stage_has_no_inl():
    assert finite_gain.inl_lsb(math.inf, 8) < 1e-9


def test_inl_by_hand():
    # gain error d = 1/(1 + 500) at A0 = 1000; the residue sawtooth leaves 3·d·Vref/8 against the end-point line
    # at the comparator level, and one LSB of 9 bits is Vref/2^8, so INL = 3·d·2^5 = 0.1916 LSB
    hand = 3 * (1 / 501) * 2**5
    assert finite_gain.inl_lsb(1000.0, 8) == pytest.approx(hand, rel=0.02, abs=0)


def test_inl_against_a_ramp_of_samples():
    # second reading: 512 samples per code through the stage and the back end, then a code histogram
    bits = 8
    error = finite_gain.gain_error(1000.0)
    samples = 2 ** (bits + 1) * 512
    ramp = -1 + (np.arange(samples) + 0.5) * 2 / samples
    decision = np.where(ramp < -0.25, -1, np.where(ramp < 0.25, 0, 1))
    residue = 2 * (1 - error) * ramp - (1 - error) * decision
    back_end = np.clip(np.floor((residue + 1) / 2 * 2**bits), 0, 2**bits - 1)
    codes = ((decision + 1) * 2 ** (bits - 1) + back_end).astype(int)
    histogram = np.bincount(codes, minlength=2 ** (bits + 1)).astype(float)
    read = np.max(np.abs(finite_gain.inl_profile(histogram)))
    assert read == pytest.approx(finite_gain.inl_lsb(1000.0, 8), abs=0.01)


def test_least_gain_round_trip_and_just_past():
    least = finite_gain.least_gain(0.25, 8)
    assert finite_gain.inl_lsb(least * (1 + 1e-6), 8) <= 0.25
    assert finite_gain.inl_lsb(least * (1 - 1e-3), 8) > 0.25
    # 3·2^5/(1 + A0/2) = 0.25 gives A0 = 766 by hand
    assert least == pytest.approx(766.0, rel=0.02, abs=0)


def test_more_bits_ask_more_gain():
    assert finite_gain.least_gain(0.25, 9) == pytest.approx(2 * finite_gain.least_gain(0.25, 8), rel=0.02, abs=0)


def test_inl_falls_as_gain_rises_in_both_orders():
    low, high = finite_gain.inl_lsb(np.array([300.0, 3000.0]), 8)
    high_first = finite_gain.inl_lsb(np.array([3000.0, 300.0]), 8)
    assert low > high
    assert list(high_first) == [high, low]


def test_a_larger_and_a_smaller_cs_both_count():
    # cs = 1 + ε adds ε·(vin − D) to the residue, 3·ε/4 just past a comparator level and nothing at either end,
    # so 3·ε·2^(bits_after − 3) = 0.384 LSB for ε = ±0.4 % and 8 bits after
    larger = finite_gain.inl_lsb(math.inf, 8, cs=1.004)
    smaller = finite_gain.inl_lsb(math.inf, 8, cs=0.996)
    assert larger == pytest.approx(3 * 0.004 * 2**5, rel=0.02, abs=0)
    assert smaller == pytest.approx(3 * 0.004 * 2**5, rel=0.02, abs=0)


def test_missing_codes_give_a_wide_inl():
    assert finite_gain.inl_lsb(20.0, 8) > 1.0


@pytest.mark.parametrize("a0", [math.nan, -1000.0, 0.0, "60 dB", None])
def test_garbled_gain_fails(a0):
    with pytest.raises(ModelError, match="a0"):
        finite_gain.inl_lsb(a0, 8)


@pytest.mark.parametrize("bits", [0, 17, 8.0, "8", True])
def test_bits_out_of_range_fail(bits):
    with pytest.raises(ModelError, match="bits_after"):
        finite_gain.inl_lsb(1000.0, bits)


@pytest.mark.parametrize("arguments", [{"cs": -1.0}, {"cf": 0.0}, {"cp": -0.1}, {"cs": math.nan}])
def test_garbled_capacitors_fail(arguments):
    with pytest.raises(ModelError):
        finite_gain.inl_lsb(1000.0, 8, **arguments)


def test_bound_that_no_stage_meets_fails():
    with pytest.raises(ModelError, match="not met even with the gain error near zero"):
        finite_gain.least_gain(1e-18, 8)
    with pytest.raises(ModelError, match="inl_bound_lsb"):
        finite_gain.least_gain(0.0, 8)


def test_code_list_too_short_fails():
    with pytest.raises(ModelError, match="four codes"):
        finite_gain.inl_profile([1.0, 1.0, 1.0])


# the second simulation: ideal 1.5-bit stages, then the stage with gain a0, then an ideal back end, read by a
# code histogram of a ramp
_converter_ramp_inl = load_script("figures", "doc/models").converter_ramp_inl


def test_third_stage_at_56_3_db_reads_a_quarter_lsb():
    # the first-stage reading of the same gain is 0.145 LSB
    a0 = 10 ** (56.3 / 20)
    assert finite_gain.inl_lsb(a0, 7, stages_before=2) == pytest.approx(0.250, abs=0.01)


@pytest.mark.parametrize("stages_before, bits_after", [(2, 7), (1, 8)])
@pytest.mark.parametrize("a0", [10 ** (56.3 / 20), 3000.0])
def test_placed_stage_against_a_converter_ramp(a0, stages_before, bits_after):
    read = _converter_ramp_inl(a0, stages_before, bits_after)
    assert read == pytest.approx(finite_gain.inl_lsb(a0, bits_after, stages_before=stages_before), abs=0.01)


def test_first_stage_is_unchanged():
    # 3·δ·2^(bits_after − 3) with δ = 1/501 is 0.1916 LSB for 8 bits after and 0.0958 for 7
    for bits in (7, 8):
        closed_form = 3 * (1 / 501) * 2 ** (bits - 3)
        placed_first = finite_gain.inl_lsb(1000.0, bits, stages_before=0)
        assert placed_first == finite_gain.inl_lsb(1000.0, bits)
        assert placed_first == pytest.approx(closed_form, rel=0.02, abs=0)
    assert finite_gain.inl_lsb(1000.0, 8) == 0.19055529002486438
    assert finite_gain.least_gain(0.25, 8, stages_before=0) == finite_gain.least_gain(0.25, 8)
    widths = finite_gain.code_widths(8, 2 * (1 - 1 / 501), 1 - 1 / 501)
    assert np.array_equal(finite_gain.code_widths(8, 2 * (1 - 1 / 501), 1 - 1 / 501, stages_before=0), widths)


@pytest.mark.parametrize("stages_before, bits_after, shift_db", [(1, 8, 3.50), (2, 7, 4.77)])
def test_stage_further_back_asks_more_gain(stages_before, bits_after, shift_db):
    # shift_db: bisection of the converter ramp's INL against A0 at 512 samples per code, 0.25 LSB bound
    first = finite_gain.least_gain(0.25, bits_after)
    least = finite_gain.least_gain(0.25, bits_after, stages_before=stages_before)
    assert 20 * math.log10(least / first) == pytest.approx(shift_db, abs=0.3)

    assert finite_gain.inl_lsb(least * (1 + 1e-6), bits_after, stages_before=stages_before) <= 0.25
    assert finite_gain.inl_lsb(least * (1 - 1e-3), bits_after, stages_before=stages_before) > 0.25

    margin = 10 ** (0.3 / 20)
    assert _converter_ramp_inl(least * margin, stages_before, bits_after) <= 0.25
    assert _converter_ramp_inl(least / margin, stages_before, bits_after) > 0.25


def test_longest_converter_is_accepted():
    # stages_before + bits_after = BITS_MOST, so 17 bits in all
    bits = finite_gain.BITS_MOST - 2
    assert finite_gain.code_widths(bits, 2.0, 1.0, stages_before=2).size == 2 ** (finite_gain.BITS_MOST + 1)
    assert finite_gain.inl_lsb(math.inf, bits, stages_before=2) < 1e-6


@pytest.mark.parametrize("stages_before", [-1, 1.5, "2", True, None, finite_gain.BITS_MOST - 7 + 1])
def test_garbled_stages_before_fails(stages_before):
    with pytest.raises(ModelError, match="stages_before"):
        finite_gain.inl_lsb(1000.0, 7, stages_before=stages_before)
    with pytest.raises(ModelError, match="stages_before"):
        finite_gain.least_gain(0.25, 7, stages_before=stages_before)
    with pytest.raises(ModelError, match="stages_before"):
        finite_gain.code_widths(7, 2.0, 1.0, stages_before=stages_before)
