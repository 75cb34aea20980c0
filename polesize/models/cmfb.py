"""Level shift, refresh and settled error of the switched-capacitor CMFB.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 4.3, figures 4-4 to 4-6.
The symmetric-load network of figure 4-6 has two C1 sets that refresh C2 on alternate clock phases, so C2 is
refreshed twice per clock period. Errors are output common mode minus vcm, in volts.
"""

import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

from .common import ModelError, check_unit, number, numeric, positive, scalar

REFRESHES_PER_PERIOD = 2

UNITS = {"v_op": "V", "v_on": "V", "v_dc": "V", "v_b": "V", "c1": "F", "c2": "F", "c_gate": "F", "v_nominal": "V",
         "v_cmfb": "V", "v_shared": "V", "e0": "V", "within": "V", "settled": "V", "n": "1", "v_need": "V",
         "v_cmref": "V", "v_cm": "V", "vcm": "V", "a_cm": "1", "kept": "1", "start": "V", "count": "1"}


@dataclass(frozen=True)
class Derivation:
    level_shift_general: sp.Expr
    level_shift: sp.Expr
    kept: sp.Expr
    error_after: sp.Expr
    refreshes: sp.Expr
    read_error: sp.Expr
    settled_error: sp.Expr
    settled_error_limit: sp.Expr


def _symbols():
    made = {}
    for name, unit in UNITS.items():
        if name == "n":
            made[name] = sp.Symbol(name, integer=True, nonnegative=True)
        elif unit == "F" or name in ("within", "a_cm", "kept", "start", "count"):
            made[name] = sp.Symbol(name, positive=True)
        else:
            made[name] = sp.Symbol(name, real=True)
    return made


@functools.cache
def derivation():
    s = _symbols()
    units = {symbol: UNITS[name] for name, symbol in s.items()}
    v_op, v_on, v_dc, v_b, c1, c2 = (s[name] for name in ("v_op", "v_on", "v_dc", "v_b", "c1", "c2"))

    # figure 4-4: both capacitors hold v_dc, output side positive, then float on the common node v_b
    charge_before = -c1 * v_dc - c2 * v_dc
    charge_after = c1 * (v_b - v_op) + c2 * (v_b - v_on)
    general = sp.solve(sp.Eq(charge_after, charge_before), v_b)[0]
    check_unit("v_b", general, units, "V")
    if sp.simplify(general - (c1 * (v_op - v_dc) + c2 * (v_on - v_dc)) / (c1 + c2)) != 0:
        raise ArithmeticError("the level shift is not (C1·V1 + C2·V2)/(C1 + C2)")
    equal = sp.simplify(general.subs(c2, c1))
    check_unit("level shift", equal, units, "V")
    if sp.simplify(equal - ((v_op + v_on) / 2 - v_dc)) != 0:
        raise ArithmeticError("the level shift with equal capacitors is not Vcm - V_DC")

    # one refresh, a fresh C1 at the nominal level joins C2 at the nominal level plus e0, top plates on cmfb.
    # the MP gate charge cancels because cmfb is back at the same voltage once the common-mode loop has settled
    c_gate, v_nominal, v_cmfb, v_shared, e0 = (s[name] for name in ("c_gate", "v_nominal", "v_cmfb", "v_shared", "e0"))
    top_before = c_gate * v_cmfb + c1 * v_nominal + c2 * (v_nominal + e0)
    top_after = c_gate * v_cmfb + (c1 + c2) * v_shared
    shared = sp.solve(sp.Eq(top_after, top_before), v_shared)[0]
    kept = sp.simplify((shared - v_nominal) / e0)
    check_unit("error kept", kept, units, "1")

    # n refreshes in a row, written in the fraction kept so that no capacitance is raised to the power n
    fraction, n, within = s["kept"], s["n"], s["within"]
    error = sp.Function("error")
    after = sp.rsolve(error(n + 1) - fraction * error(n), error(n), {error(0): e0})
    check_unit("error after n refreshes", after, units, "V")

    count = sp.solve(sp.Eq(after.subs({e0: s["start"], n: s["count"]}), within), s["count"])[0]
    check_unit("refreshes to settle", count, units, "1")

    # from a preset at the nominal level every C1 carries the replica level, which is where C2 settles
    settled = s["settled"]
    stored = sp.Function("stored")
    read = sp.rsolve(stored(n + 1) - fraction * stored(n) - (1 - fraction) * settled, stored(n), {stored(0): 0})
    check_unit("error read", read, units, "V")

    # dc loop: the network puts cmfb at the output common mode shifted by vcm - cmref, and the OTA moves the
    # output common mode by -a_cm per volt of cmfb away from v_need, the gate level that holds it at vcm
    v_need, v_cmref, v_cm, vcm, a_cm = (s[name] for name in ("v_need", "v_cmref", "v_cm", "vcm", "a_cm"))
    loop = [sp.Eq(v_cmfb, v_cm - (vcm - v_cmref)), sp.Eq(v_cm, vcm - a_cm * (v_cmfb - v_need))]
    solved = sp.solve(loop, [v_cm, v_cmfb], dict=True)[0]
    settled_error = sp.simplify(solved[v_cm] - vcm)
    check_unit("settled error", settled_error, units, "V")
    limit = sp.limit(settled_error, a_cm, sp.oo)
    check_unit("settled error at infinite gain", limit, units, "V")
    return Derivation(general, equal, kept, after, count, read, settled_error, limit)


@functools.cache
def _functions():
    made = derivation()
    s = _symbols()
    return {
        "kept": numeric((s["c1"], s["c2"]), made.kept),
        "level_shift": numeric((s["v_op"], s["v_on"], s["v_dc"]), made.level_shift),
        "error_after": numeric((s["e0"], s["kept"], s["n"]), made.error_after),
        "refreshes": numeric((s["start"], s["within"], s["kept"]), made.refreshes),
        "read_error": numeric((s["settled"], s["kept"], s["n"]), made.read_error),
        "settled_error": numeric((s["v_need"], s["v_cmref"], s["a_cm"]), made.settled_error),
        "settled_error_limit": numeric((s["v_need"], s["v_cmref"]), made.settled_error_limit),
    }


def _count(name, value):
    counts = number(name, value, low=0.0, low_open=False)
    if np.any(counts != np.round(counts)):
        raise ModelError(f"{name} must be a whole number, got {value!r}")
    return counts


def _gain(value):
    return number("cm_gain", value, low=0.0, infinite=True)


def level_shift(v_op, v_on, v_dc):
    """CMFB control voltage v_b (V) from the outputs v_op and v_on (V) and the stored level v_dc (V),
    equal capacitors on both sides."""
    values = (number("v_op", v_op), number("v_on", v_on), number("v_dc", v_dc))
    return scalar(_functions()["level_shift"](*values))


def kept(c1, c2):
    """Fraction of the C2 error that one refresh by C1 (F) leaves on C2 (F)."""
    return scalar(_functions()["kept"](positive("c1", c1), positive("c2", c2)))


def error_after(initial_error, c1, c2, refreshes):
    """Error (V) left on C2 (F) after REFRESHES refreshes by C1 (F) from an INITIAL_ERROR (V)."""
    e0, fraction = number("initial_error", initial_error), kept(c1, c2)
    return scalar(_functions()["error_after"](e0, fraction, _count("refreshes", refreshes)))


def refreshes_to_settle(initial_error, within, c1, c2):
    """Least whole number of refreshes after which an INITIAL_ERROR (V) on C2 (F), refreshed by C1 (F), is no
    larger than WITHIN (V). Zero when it already is."""
    start = np.abs(number("initial_error", initial_error))
    within = positive("within", within)
    fraction = np.asarray(kept(c1, c2))
    functions = _functions()
    inside = start <= within
    if np.any(~inside & (fraction >= 1.0)):
        raise ModelError(f"c1 = {c1!r} is too small against c2 = {c2!r} for a refresh to reduce the error")
    guess = functions["refreshes"](np.where(inside, within, start), within, fraction)
    count = np.where(inside, 0.0, np.ceil(guess))

    # the logarithm can land a hair either side of a whole number, so the count is held against the bound itself
    leaves = functions["error_after"]
    count = np.where((count > 0) & (leaves(start, fraction, np.maximum(count - 1, 0)) <= within), count - 1, count)
    count = np.where(leaves(start, fraction, count) > within, count + 1, count)
    return int(count) if count.ndim == 0 else count.astype(int)


def periods_to_settle(initial_error, within, c1, c2):
    """Clock periods (whole) that hold refreshes_to_settle, two refreshes per period."""
    count = np.asarray(refreshes_to_settle(initial_error, within, c1, c2))
    periods = -(-count // REFRESHES_PER_PERIOD)
    return int(periods) if periods.ndim == 0 else periods


def read_error(settled, c1, c2, refreshes):
    """Output common-mode error (V) read REFRESHES refreshes after a preset at the nominal level, for a network
    (C1, C2 in F) that settles at an error SETTLED (V)."""
    settled, fraction = number("settled", settled), kept(c1, c2)
    return scalar(_functions()["read_error"](settled, fraction, _count("refreshes", refreshes)))


def settled_error(v_need, v_cmref, cm_gain=math.inf):
    """Settled output common-mode error (V) when the replica gives V_CMREF (V) and MP needs V_NEED (V) on its
    gates to hold vcm. CM_GAIN is the OTA's gain from cmfb to the output common mode, inf by default."""
    need, cmref, gain = number("v_need", v_need), number("v_cmref", v_cmref), _gain(cm_gain)
    functions = _functions()
    infinite = np.isinf(gain)
    with np.errstate(invalid="ignore"):
        finite = functions["settled_error"](need, cmref, np.where(infinite, 1.0, gain))
    return scalar(np.where(infinite, functions["settled_error_limit"](need, cmref), finite))
