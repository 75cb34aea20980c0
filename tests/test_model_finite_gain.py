import math

import numpy as np
import pytest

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
    larger = finite_gain.inl_lsb(math.inf, 8, cs=1.004)
    smaller = finite_gain.inl_lsb(math.inf, 8, cs=0.996)
    assert larger > 0.3 and smaller > 0.3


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
