import math

import numpy as np
import pytest
import sympy as sp

from polesize.models import ModelError, booster_recovery

SENSE = 29e-6
SETTLED, RAIL = 1.24, 0.46
CURRENT = 57e-6
C_G = 165e-15
OMEGA4 = 2 * math.pi * 366e6
OFF = 1.6e-9


def stepped_recovery(excursion, current, c_g, omega4, band, step=1e-13):
    """Time for the error to fall within BAND, from small explicit steps of the output current, the loop's linear
    demand c_g·ω4·e clipped at CURRENT."""
    error, time = excursion, 0.0
    while error > band:
        error -= min(current, c_g * omega4 * error) / c_g * step
        time += step
    return time


def test_derivation_gives_kcl_current_over_capacitance_and_log_return():
    made = booster_recovery.derivation()
    keep_alive, sense, current, c_g, omega4, start, band = sp.symbols(
        "keep_alive sense current c_g omega4 start band", positive=True)
    assert sp.simplify(made.cascode_current - (keep_alive - sense)) == 0
    assert sp.simplify(made.slew_rate - current / c_g) == 0
    assert sp.simplify(made.linear_start - current / (c_g * omega4)) == 0
    assert sp.simplify(made.linear_time - sp.log(start / band) / omega4) == 0


def test_first_cut_keep_alive_by_hand():
    # the shifter pushes 29 uA into xn: a 20 uA sink leaves −9 uA, so the gate rails 1.24 − 0.46 = 0.78 V,
    # and a 40 uA sink leaves 11 uA in the cascode, so the gate moves only by the 0.1 V swing
    assert booster_recovery.cascode_current(20e-6, SENSE) == pytest.approx(-9e-6, rel=1e-9)
    assert not booster_recovery.keep_alive_holds(20e-6, SENSE)
    assert booster_recovery.excursion(SETTLED, RAIL, 0.1, 20e-6, SENSE) == pytest.approx(0.78, rel=1e-12)
    assert booster_recovery.cascode_current(40e-6, SENSE) == pytest.approx(11e-6, rel=1e-9)
    assert booster_recovery.keep_alive_holds(40e-6, SENSE)
    assert booster_recovery.excursion(SETTLED, RAIL, 0.1, 40e-6, SENSE) == pytest.approx(0.1, rel=1e-12)
    assert booster_recovery.excursion(SETTLED, RAIL, 0.1, 0.0, SENSE) == pytest.approx(0.78, rel=1e-12)


def test_keep_alive_equal_to_the_shifter_current_rails():
    assert not booster_recovery.keep_alive_holds(SENSE, SENSE)
    assert booster_recovery.excursion(SETTLED, RAIL, 0.1, SENSE, SENSE) == pytest.approx(0.78, rel=1e-12)
    assert booster_recovery.keep_alive_holds(SENSE * (1 + 1e-9), SENSE)


def test_keep_alive_must_hold_at_every_corner():
    assert not booster_recovery.keep_alive_holds(40e-6, [29e-6, 41e-6])
    assert not booster_recovery.keep_alive_holds(40e-6, [41e-6, 29e-6])
    assert booster_recovery.keep_alive_holds([80e-6, 60e-6], [41e-6, 29e-6])


def test_keep_alive_needed_is_the_greatest_shifter_current_in_either_order():
    assert booster_recovery.keep_alive_needed([27e-6, 29e-6, 31e-6]) == 31e-6
    assert booster_recovery.keep_alive_needed([31e-6, 29e-6, 27e-6]) == 31e-6
    assert booster_recovery.keep_alive_needed(SENSE) == SENSE


def test_excursion_is_the_lesser_of_swing_and_rail_in_either_order():
    assert booster_recovery.excursion(SETTLED, RAIL, 0.9, 80e-6, SENSE) == pytest.approx(0.78, rel=1e-12)
    assert booster_recovery.excursion(SETTLED, RAIL, 0.1, 80e-6, SENSE) == pytest.approx(0.1, rel=1e-12)
    # a rail above the settled level counts the same
    assert booster_recovery.excursion(RAIL, SETTLED, 0.1, 20e-6, SENSE) == pytest.approx(0.78, rel=1e-12)
    both = booster_recovery.excursion(SETTLED, RAIL, [0.1, 0.9], 80e-6, [SENSE, SENSE])
    assert both == pytest.approx([0.1, 0.78], rel=1e-12)


def test_first_cut_recovery_by_hand():
    # τ = 1/(2π · 366 MHz) = 0.43485 ns, SR = 57 uA / 165 fF = 0.34545 V/ns, linear below SR·τ = 0.15022 V
    # slewing (0.78 − 0.15022) / 0.34545 = 1.8231 ns, linear 0.43485 · ln(0.15022 / 0.005) = 1.4797 ns
    # 1.8231 + 1.4797 = 3.3028 ns, and 4.9028 ns with the 1.6 ns that the input device is off
    assert booster_recovery.slew_rate(CURRENT, C_G) == pytest.approx(0.34545e9, rel=1e-4)
    assert booster_recovery.linear_start(CURRENT, C_G, OMEGA4) == pytest.approx(0.15022, rel=1e-4)
    assert booster_recovery.recovery_time(0.78, CURRENT, C_G, OMEGA4) == pytest.approx(3.3028e-9, rel=1e-4)
    assert booster_recovery.recovery_time(0.78, CURRENT, C_G, OMEGA4, delay=OFF) == pytest.approx(4.9028e-9, rel=1e-4)


def test_booster_slowed_by_an_output_capacitor_by_hand():
    # C_G grows to 165 fF · 366/165 = 366 fF and 165 fF · 366/137 = 440.8 fF, so SR·τ stays 0.15022 V and the return
    # scales with 1/ω4: 1.6 + 3.3028 · 2.2182 = 8.926 ns at 165 MHz, 1.6 + 3.3028 · 2.6715 = 10.423 ns at 137 MHz
    for frequency, expected in ((165e6, 8.926e-9), (137e6, 10.423e-9)):
        c_g = C_G * 366e6 / frequency
        omega4 = 2 * math.pi * frequency
        assert booster_recovery.linear_start(CURRENT, c_g, omega4) == pytest.approx(0.15022, rel=1e-4)
        assert booster_recovery.recovery_time(0.78, CURRENT, c_g, omega4, delay=OFF) == pytest.approx(expected,
                                                                                                     rel=1e-3)


def test_keep_alive_excursion_recovers_in_the_linear_region_by_hand():
    # 0.1 V lies below SR·τ = 0.15022 V, so no slewing: 1.6 + 0.43485 · ln(0.1 / 0.005) = 1.6 + 1.3027 = 2.903 ns
    assert booster_recovery.recovery_time(0.1, CURRENT, C_G, OMEGA4, delay=OFF) == pytest.approx(2.903e-9, rel=1e-3)


def test_recovery_against_stepped_current():
    for excursion in (0.78, 0.3, 0.1):
        stepped = stepped_recovery(excursion, CURRENT, C_G, OMEGA4, 5e-3)
        assert booster_recovery.recovery_time(excursion, CURRENT, C_G, OMEGA4) == pytest.approx(stepped, rel=2e-3)


def test_recovery_is_continuous_where_slewing_ends():
    start = booster_recovery.linear_start(CURRENT, C_G, OMEGA4)
    below = booster_recovery.recovery_time(start * (1 - 1e-9), CURRENT, C_G, OMEGA4)
    above = booster_recovery.recovery_time(start * (1 + 1e-9), CURRENT, C_G, OMEGA4)
    assert above == pytest.approx(below, rel=1e-6)
    assert above > below


def test_excursion_within_the_band_takes_only_the_delay():
    assert booster_recovery.recovery_time(0.0, CURRENT, C_G, OMEGA4, delay=OFF) == pytest.approx(OFF, rel=1e-12)
    assert booster_recovery.recovery_time(5e-3, CURRENT, C_G, OMEGA4) == 0.0
    assert booster_recovery.recovery_time(5e-3 * (1 + 1e-6), CURRENT, C_G, OMEGA4) > 0.0


def test_output_current_that_slews_into_the_band():
    # SR·τ = 1 mA / (165 fF · 2.2996e9 rad/s) = 2.635 V is above 0.78 V, so 0.78 V is all linear;
    # with 1 uA it is 2.635 mV, inside the 5 mV band, so (0.78 − 0.005) / (1 uA / 165 fF) = 127.9 ns of slewing
    assert booster_recovery.recovery_time(0.78, 1e-3, C_G, OMEGA4) == pytest.approx(
        math.log(0.78 / 5e-3) / OMEGA4, rel=1e-12)
    assert booster_recovery.recovery_time(0.78, 1e-6, C_G, OMEGA4) == pytest.approx(127.875e-9, rel=1e-9)


def test_recovery_takes_arrays():
    times = booster_recovery.recovery_time([0.78, 0.1], CURRENT, C_G, OMEGA4, delay=OFF)
    assert times == pytest.approx([4.9028e-9, 2.903e-9], rel=1e-3)


@pytest.mark.parametrize("name, call", [
    ("keep_alive", lambda: booster_recovery.cascode_current(-1e-12, SENSE)),
    ("keep_alive", lambda: booster_recovery.cascode_current(math.nan, SENSE)),
    ("keep_alive", lambda: booster_recovery.keep_alive_holds("40u", SENSE)),
    ("sense", lambda: booster_recovery.cascode_current(40e-6, 0.0)),
    ("sense", lambda: booster_recovery.cascode_current(40e-6, None)),
    ("sense", lambda: booster_recovery.keep_alive_needed([])),
    ("sense", lambda: booster_recovery.keep_alive_needed([29e-6, -1e-6])),
    ("sense", lambda: booster_recovery.keep_alive_needed([29e-6, math.nan])),
    ("settled", lambda: booster_recovery.excursion(math.inf, RAIL, 0.1, 40e-6, SENSE)),
    ("settled", lambda: booster_recovery.excursion(None, RAIL, 0.1, 40e-6, SENSE)),
    ("limit", lambda: booster_recovery.excursion(SETTLED, "0.46", 0.1, 40e-6, SENSE)),
    ("limit", lambda: booster_recovery.excursion(SETTLED, math.nan, 0.1, 40e-6, SENSE)),
    ("swing", lambda: booster_recovery.excursion(SETTLED, RAIL, 0.0, 40e-6, SENSE)),
    ("swing", lambda: booster_recovery.excursion(SETTLED, RAIL, -0.1, 40e-6, SENSE)),
    ("swing", lambda: booster_recovery.excursion(SETTLED, RAIL, None, 40e-6, SENSE)),
    ("keep_alive", lambda: booster_recovery.excursion(SETTLED, RAIL, 0.1, -1e-12, SENSE)),
    ("sense", lambda: booster_recovery.excursion(SETTLED, RAIL, 0.1, 40e-6, 0.0)),
    ("current", lambda: booster_recovery.slew_rate(0.0, C_G)),
    ("c_g", lambda: booster_recovery.slew_rate(CURRENT, -1e-15)),
    ("omega4", lambda: booster_recovery.linear_start(CURRENT, C_G, 0.0)),
    ("excursion", lambda: booster_recovery.recovery_time(-1e-12, CURRENT, C_G, OMEGA4)),
    ("excursion", lambda: booster_recovery.recovery_time(math.nan, CURRENT, C_G, OMEGA4)),
    ("excursion", lambda: booster_recovery.recovery_time(None, CURRENT, C_G, OMEGA4)),
    ("current", lambda: booster_recovery.recovery_time(0.78, 0.0, C_G, OMEGA4)),
    ("current", lambda: booster_recovery.recovery_time(0.78, "57u", C_G, OMEGA4)),
    ("c_g", lambda: booster_recovery.recovery_time(0.78, CURRENT, 0.0, OMEGA4)),
    ("c_g", lambda: booster_recovery.recovery_time(0.78, CURRENT, math.inf, OMEGA4)),
    ("omega4", lambda: booster_recovery.recovery_time(0.78, CURRENT, C_G, -OMEGA4)),
    ("omega4", lambda: booster_recovery.recovery_time(0.78, CURRENT, C_G, None)),
    ("band", lambda: booster_recovery.recovery_time(0.78, CURRENT, C_G, OMEGA4, band=0.0)),
    ("band", lambda: booster_recovery.recovery_time(0.78, CURRENT, C_G, OMEGA4, band=math.nan)),
    ("delay", lambda: booster_recovery.recovery_time(0.78, CURRENT, C_G, OMEGA4, delay=-1e-15)),
    ("delay", lambda: booster_recovery.recovery_time(0.78, CURRENT, C_G, OMEGA4, delay="1.6n")),
])
def test_bad_input_fails_with_its_name(name, call):
    with pytest.raises(ModelError, match=name):
        call()


def test_least_values_at_each_bound_are_taken():
    assert booster_recovery.cascode_current(0.0, SENSE) == pytest.approx(-SENSE, rel=1e-12)
    assert booster_recovery.recovery_time(0.78, CURRENT, C_G, OMEGA4, band=1e-9, delay=0.0) > 0.0
    assert np.isfinite(booster_recovery.recovery_time(0.78, CURRENT, C_G, OMEGA4, band=5e-3, delay=0.0))
