"""Output resistance of a gain-boosted cascode and the booster gain that a DC gain needs.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), sections 4.4 and 4.6. Its
equation 4.14 as printed, A1·gm2·gm1/(gds2·gds1), has no unit: it is the boosted gain of one side, not r_out.
Equation 4.24 agrees with the derivation below once the body effect is left out.
"""

import functools
from dataclasses import dataclass

import sympy as sp

from .common import ModelError, check_unit, number, numeric, positive, scalar

UNITS = {"gm1": "S", "gm2": "S", "gds1": "S", "gds2": "S", "gmb2": "S", "a1": "1", "r_out": "ohm"}


@dataclass(frozen=True)
class Derivation:
    r_out: sp.Expr
    r_out_leading: sp.Expr
    printed_4_14: sp.Expr
    gain: sp.Expr
    a1_needed: sp.Expr


@functools.cache
def derivation():
    gm1, gm2, gds1, gds2, gmb2, a1 = sp.symbols("gm1 gm2 gds1 gds2 gmb2 a1", positive=True)
    units = {symbol: UNITS[symbol.name] for symbol in (gm1, gm2, gds1, gds2, gmb2, a1)}
    current, v_source, v_out = sp.symbols("current v_source v_out")
    units.update({current: "A", v_source: "V", v_out: "V"})

    # small-signal cascode: the lower device is a conductance gds1, the booster drives the cascode gate to -a1 times its source
    cascode_current = gm2 * (-a1 * v_source - v_source) - gmb2 * v_source + gds2 * (v_out - v_source)
    solved = sp.solve([sp.Eq(current, cascode_current), sp.Eq(current, gds1 * v_source)], [v_source, v_out], dict=True)[0]
    r_out = sp.simplify(solved[v_out] / current)
    check_unit("r_out", r_out, units, "ohm")

    leading = (1 + a1) * gm2 / (gds2 * gds1)
    check_unit("r_out leading term", leading, units, "ohm")
    # what is left besides the leading term holds neither gm2 nor a1
    if sp.simplify(r_out - leading).free_symbols & {gm2, a1}:
        raise ArithmeticError("the leading term of r_out is not (1 + a1)·gm2/(gds2·gds1)")

    # one side of the differential gain, both cascodes alike; the OTA puts the two sides in parallel
    gain = gm1 * r_out
    check_unit("gain", gain, units, "1")
    printed = a1 * gm2 * gm1 / (gds2 * gds1)

    # a1 for a differential gain whose two sides share one booster gain
    target, gm2_p, gds1_p, gds2_p, gmb2_p = sp.symbols("target gm2_p gds1_p gds2_p gmb2_p", positive=True)
    units.update({target: "1", gm2_p: "S", gds1_p: "S", gds2_p: "S", gmb2_p: "S"})
    r_n = r_out
    r_p = r_out.subs({gm2: gm2_p, gds1: gds1_p, gds2: gds2_p, gmb2: gmb2_p}, simultaneous=True)
    roots = sp.solve(sp.Eq(gm1 * r_n * r_p, target * (r_n + r_p)), a1)
    check_unit("a1", roots[-1], units, "1")
    return Derivation(r_out, leading, printed, gain, sp.Tuple(*roots))


@functools.cache
def _functions():
    made = derivation()
    gm1, gm2, gds1, gds2, gmb2, a1 = sp.symbols("gm1 gm2 gds1 gds2 gmb2 a1", positive=True)
    target, gm2_p, gds1_p, gds2_p, gmb2_p = sp.symbols("target gm2_p gds1_p gds2_p gmb2_p", positive=True)
    return {
        "r_out": numeric((gm2, gds2, gds1, gmb2, a1), made.r_out),
        "a1": [numeric((target, gm1, gm2, gds2, gds1, gmb2, gm2_p, gds2_p, gds1_p, gmb2_p), root)
               for root in made.a1_needed],
    }


def r_out(gm2, gds2, gds1, a1, gmb2=0.0):
    """Output resistance (ohm) of a cascode (gm2, gds2, body gmb2) on a lower device of conductance gds1,
    boosted by a gain a1."""
    values = (positive("gm2", gm2), positive("gds2", gds2), positive("gds1", gds1),
              number("gmb2", gmb2, low=0.0, low_open=False), number("a1", a1, low=0.0, low_open=False))
    return scalar(_functions()["r_out"](*values))


def differential_gain(gm1, r_out_n, r_out_p):
    """DC gain of the telescopic OTA, input transconductance gm1 into both cascodes in parallel."""
    gm1, r_n, r_p = positive("gm1", gm1), positive("r_out_n", r_out_n), positive("r_out_p", r_out_p)
    return scalar(gm1 * r_n * r_p / (r_n + r_p))


def a1_needed(gain, gm1, nmos, pmos):
    """Least booster gain, the same on both sides, for a DC gain GAIN (a ratio, not dB).

    NMOS and PMOS are mappings with gm2, gds2, gds1 and optionally gmb2 of each side's cascode and lower device.
    Raises ModelError when no booster gain reaches GAIN."""
    target = positive("gain", gain)
    gm1 = positive("gm1", gm1)
    sides = []
    for name, side in (("nmos", nmos), ("pmos", pmos)):
        if not hasattr(side, "get"):
            raise ModelError(f"{name} must map gm2, gds2 and gds1 to numbers, got {side!r}")
        missing = [key for key in ("gm2", "gds2", "gds1") if key not in side]
        if missing:
            raise ModelError(f"{name} lacks {', '.join(missing)}")
        sides += [positive(f"{name} gm2", side["gm2"]), positive(f"{name} gds2", side["gds2"]),
                  positive(f"{name} gds1", side["gds1"]), number(f"{name} gmb2", side.get("gmb2", 0.0), low=0.0, low_open=False)]

    # the booster adds nothing below a1 = 0, so a gain already met asks for none
    unboosted = differential_gain(gm1, r_out(*sides[0:3], 0.0, sides[3]), r_out(*sides[4:7], 0.0, sides[7]))
    if float(target) <= unboosted:
        return 0.0
    found = [complex(root(target, gm1, *sides)) for root in _functions()["a1"]]
    real = [value.real for value in found if abs(value.imag) <= 1e-9 * max(1.0, abs(value.real)) and value.real >= 0]
    if not real:
        raise ModelError(f"no booster gain reaches a DC gain of {float(target):g}")
    return float(min(real))
