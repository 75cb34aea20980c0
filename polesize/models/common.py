"""Input checks, the unit check of a derivation and its NumPy form, shared by the models."""

import numpy as np
import sympy as sp

VOLT, AMPERE, SECOND, METRE, KELVIN = sp.symbols("volt ampere second metre kelvin", positive=True)

UNITS = {
    "1": sp.Integer(1),
    "V": VOLT,
    "A": AMPERE,
    "s": SECOND,
    "m": METRE,
    "m2": METRE**2,
    "K": KELVIN,
    "F": AMPERE * SECOND / VOLT,
    "F/m2": AMPERE * SECOND / (VOLT * METRE**2),
    "F/m": AMPERE * SECOND / (VOLT * METRE),
    "S": AMPERE / VOLT,
    "ohm": VOLT / AMPERE,
    "J": VOLT * AMPERE * SECOND,
    "J/K": VOLT * AMPERE * SECOND / KELVIN,
    "V2": VOLT**2,
    "V/s": VOLT / SECOND,
    "1/V": 1 / VOLT,
    "rad/s": 1 / SECOND,
    "Hz": 1 / SECOND,
}

# functions whose argument must be a pure number
TRANSCENDENTAL = (sp.exp, sp.log, sp.tanh, sp.sinh, sp.cosh, sp.atanh, sp.asinh, sp.acosh, sp.sin, sp.cos, sp.tan,
                  sp.atan)


class ModelError(ValueError):
    """A model input that is missing, not a number, or outside the model's range."""


class DimensionError(Exception):
    """A derived expression whose units do not agree."""


def dimension(expr, units):
    """The unit of EXPR as a product of powers of volt, ampere, second, metre and kelvin.

    UNITS maps each free symbol to a key of the UNITS table."""
    if isinstance(expr, sp.Symbol):
        if expr not in units:
            raise DimensionError(f"symbol {expr} has no unit")
        return UNITS[units[expr]]
    if expr.is_Number or isinstance(expr, sp.NumberSymbol) or expr in (sp.true, sp.false):
        return sp.Integer(1)
    if isinstance(expr, sp.Add):
        first, *rest = expr.args
        unit = dimension(first, units)
        for term in rest:
            other = dimension(term, units)
            if sp.simplify(unit / other) != 1:
                raise DimensionError(f"{first} is in {unit} but {term} is in {other}")
        return unit
    if isinstance(expr, sp.Mul):
        unit = sp.Integer(1)
        for factor in expr.args:
            unit *= dimension(factor, units)
        return unit
    if isinstance(expr, sp.Pow):
        base, power = expr.args
        if power.free_symbols:
            _pure(power, units, expr)
            _pure(base, units, expr)
            return sp.Integer(1)
        return dimension(base, units) ** power
    if isinstance(expr, sp.Abs):
        return dimension(expr.args[0], units)
    if isinstance(expr, sp.sign):
        dimension(expr.args[0], units)
        return sp.Integer(1)
    if isinstance(expr, (sp.Max, sp.Min)):
        return dimension(sp.Add(*expr.args, evaluate=False), units)
    if isinstance(expr, sp.Piecewise):
        unit = None
        for value, condition in expr.args:
            dimension(condition, units)
            # a branch of exactly zero fits any unit
            if value == 0:
                continue
            this = dimension(value, units)
            if unit is not None and sp.simplify(unit / this) != 1:
                raise DimensionError(f"the branches of {expr} are in {unit} and {this}")
            unit = this
        return sp.Integer(1) if unit is None else unit
    if isinstance(expr, sp.core.relational.Relational):
        dimension(sp.Add(expr.lhs, -expr.rhs, evaluate=False), units)
        return sp.Integer(1)
    if isinstance(expr, (sp.And, sp.Or, sp.Not)):
        for argument in expr.args:
            dimension(argument, units)
        return sp.Integer(1)
    if isinstance(expr, TRANSCENDENTAL):
        for argument in expr.args:
            _pure(argument, units, expr)
        return sp.Integer(1)
    raise DimensionError(f"no unit rule for {type(expr).__name__} in {expr}")


def _pure(argument, units, whole):
    unit = dimension(argument, units)
    if sp.simplify(unit) != 1:
        raise DimensionError(f"{argument} in {whole} is in {unit}, not a pure number")


def check_unit(name, expr, units, expected):
    """Raise DimensionError unless EXPR is in the unit EXPECTED."""
    unit = dimension(expr, units)
    if sp.simplify(unit / UNITS[expected]) != 1:
        raise DimensionError(f"{name} is in {unit}, not in {expected} ({UNITS[expected]})")
    return expr


def numeric(symbols, expr):
    """EXPR as a NumPy function of SYMBOLS, in that order."""
    return sp.lambdify(symbols, expr, modules="numpy")


def number(name, value, *, low=None, high=None, low_open=True, high_open=True, infinite=False):
    """VALUE as a float array, or ModelError when it is not a finite number within (LOW, HIGH).

    INFINITE lets +inf through, for an ideal gain."""
    if isinstance(value, (bool, str, bytes)) or value is None:
        raise ModelError(f"{name} must be a number, got {value!r}")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if array.size == 0:
        raise ModelError(f"{name} is empty")
    if not np.all(np.isfinite(array) | (infinite & np.isposinf(array))):
        raise ModelError(f"{name} must be {'a number or +inf' if infinite else 'finite'}, got {value!r}")
    if low is not None and np.any(array <= low if low_open else array < low):
        raise ModelError(f"{name} must be {'above' if low_open else 'at least'} {low:g}, got {value!r}")
    if high is not None and np.any(array >= high if high_open else array > high):
        raise ModelError(f"{name} must be {'below' if high_open else 'at most'} {high:g}, got {value!r}")
    return array


def positive(name, value):
    return number(name, value, low=0.0)


def largest_within(measure, bound, high, what):
    """Largest x in (0, HIGH) with MEASURE(x) <= BOUND, for a MEASURE that grows with x.

    WHAT names x in the messages."""
    low = 0.0
    if measure(high) <= bound:
        raise ModelError(f"a bound of {bound:g} is met even with {what} at {high:g}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if measure(middle) <= bound:
            low = middle
        else:
            high = middle
        if high - low <= 1e-15:
            break
    if low == 0.0:
        raise ModelError(f"a bound of {bound:g} is not met even with {what} near zero")
    return low


def scalar(array):
    """A 0-d result as a float, an array result as it is."""
    array = np.asarray(array, dtype=float)
    return float(array) if array.ndim == 0 else array
