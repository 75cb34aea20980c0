import math

import numpy as np
import pytest
import sympy as sp

from polesize.models import gain_boost
from polesize.models.common import DimensionError, ModelError, check_unit, dimension, largest_within, number, positive

volts, farads, amperes, seconds = sp.symbols("volts farads amperes seconds", positive=True)
UNITS = {volts: "V", farads: "F", amperes: "A", seconds: "s"}


def test_time_from_charge_over_current():
    assert check_unit("t", farads * volts / amperes + seconds, UNITS, "s") is not None


@pytest.mark.parametrize("expr", [
    volts + seconds,
    seconds * sp.log(volts),
    sp.exp(seconds),
    sp.tanh(amperes / farads),
    sp.Piecewise((seconds, volts > 1), (volts, True)),
    sp.Piecewise((seconds, volts > seconds), (2 * seconds, True)),
    volts ** seconds,
])
def test_units_that_do_not_agree_fail(expr):
    with pytest.raises(DimensionError):
        dimension(expr, UNITS)


def test_wrong_expected_unit_fails():
    with pytest.raises(DimensionError, match="not in ohm"):
        check_unit("t", farads * volts / amperes, UNITS, "ohm")


def test_symbol_without_unit_fails():
    with pytest.raises(DimensionError, match="has no unit"):
        dimension(volts * sp.Symbol("stray"), UNITS)


def test_printed_equation_4_14_is_no_resistance():
    gm1, gm2, gds1, gds2, a1 = sp.symbols("gm1 gm2 gds1 gds2 a1", positive=True)
    units = {gm1: "S", gm2: "S", gds1: "S", gds2: "S", a1: "1"}
    printed = gain_boost.derivation().printed_4_14
    with pytest.raises(DimensionError):
        check_unit("r_out as printed", printed, units, "ohm")
    check_unit("one side's gain as printed", printed, units, "1")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1p", None, True, [], [1.0, math.nan]])
def test_garbled_numbers_fail(value):
    with pytest.raises(ModelError, match="cload"):
        number("cload", value)


@pytest.mark.parametrize("value", [0.0, -1e-12, [1e-12, -1e-15]])
def test_positive_refuses_zero_and_negative(value):
    with pytest.raises(ModelError, match="above 0"):
        positive("cload", value)


def test_bounds_just_inside_and_just_past():
    assert number("beta", 1.0, low=0.0, high=1.0, high_open=False) == 1.0
    with pytest.raises(ModelError):
        number("beta", np.nextafter(1.0, 2.0), low=0.0, high=1.0, high_open=False)
    with pytest.raises(ModelError):
        number("beta", 1.0, low=0.0, high=1.0)


def test_largest_within_by_hand():
    # x² <= 0.25 holds up to exactly 0.5
    found = largest_within(lambda x: x * x, 0.25, 2.0, "x")
    assert found == pytest.approx(0.5, rel=1e-12, abs=0)
    assert found * found <= 0.25 < (found * (1 + 1e-9)) ** 2


def test_largest_within_refuses_a_bound_met_everywhere_or_nowhere():
    with pytest.raises(ModelError, match="met even with x at 2"):
        largest_within(lambda x: x * x, 5.0, 2.0, "x")
    with pytest.raises(ModelError, match="not met even with x near zero"):
        largest_within(lambda x: 1.0 + x, 0.5, 2.0, "x")


def test_infinite_only_where_asked():
    assert number("a0", math.inf, low=0.0, infinite=True) == math.inf
    for value in (-math.inf, math.nan):
        with pytest.raises(ModelError, match="a number or \\+inf"):
            number("a0", value, low=0.0, infinite=True)
    with pytest.raises(ModelError, match="must be finite"):
        number("a0", math.inf, low=0.0)
