"""Placement of the booster unity-gain frequency between the closed-loop bandwidth and the main second pole.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 4.6, inequality 4.27:
β·ω5 < ω4 < ω6, with ω5 the unity-gain frequency of the main amplifier, ω4 that of the booster and ω6 the main
amplifier's second pole at the cascode source (section 4.5, equation 4.21). Both inequalities are strict, so a
booster exactly at a bound fails. Frequencies are in rad/s. loop_placement reads ω4 from the booster's own loop
(booster_loop), which unity_gain only estimates.
"""

import functools
from dataclasses import dataclass

import sympy as sp

from .booster_loop import Loop
from .common import ModelError, check_unit, number, numeric, positive, scalar

UNITS = {"gm": "S", "load": "F", "omega": "rad/s", "s": "rad/s", "v_in": "V", "v_out": "V", "gm2": "S",
         "gmb2": "S", "gds1": "S", "gds2": "S", "c_node": "F", "v_node": "V", "current": "A", "beta": "1",
         "omega4": "rad/s", "omega5": "rad/s", "omega6": "rad/s"}


@dataclass(frozen=True)
class Derivation:
    unity_gain: sp.Expr
    cascode_pole_full: sp.Expr
    cascode_pole: sp.Expr
    lower_margin: sp.Expr
    upper_margin: sp.Expr


def _symbols():
    return {name: sp.Symbol(name, positive=True) if name not in ("v_in", "v_out", "v_node", "current", "s")
            else sp.Symbol(name) for name in UNITS}


@functools.cache
def derivation():
    x = _symbols()
    units = {symbol: UNITS[name] for name, symbol in x.items()}
    gm, load, omega, s, v_in, v_out = (x[name] for name in ("gm", "load", "omega", "s", "v_in", "v_out"))

    # transconductor into a capacitor, unity gain where |v_out/v_in| = 1 on the jω axis
    response = sp.solve(sp.Eq(gm * v_in + s * load * v_out, 0), v_out)[0] / v_in
    magnitude = sp.simplify(sp.Abs(response.subs(s, sp.I * omega)))
    crossing = sp.solve(sp.Eq(magnitude, 1), omega)[0]
    check_unit("unity-gain frequency", crossing, units, "rad/s")

    # cascode source node: gate, body and drain at ac ground, signal current in from the input device
    gm2, gmb2, gds1, gds2, c_node, v_node, current = (x[name] for name in
                                                      ("gm2", "gmb2", "gds1", "gds2", "c_node", "v_node", "current"))
    cascode_current = gm2 * (0 - v_node) + gmb2 * (0 - v_node) + gds2 * (0 - v_node)
    node = sp.Eq(current + cascode_current, s * c_node * v_node + gds1 * v_node)
    transfer = sp.solve(node, v_node)[0] / current
    pole = sp.solve(sp.denom(sp.together(transfer)), s)[0]
    full = sp.simplify(-pole)
    check_unit("cascode pole", full, units, "rad/s")

    # gds1 and gds2 are small against gm2 and are dropped, as in equation 4.21
    leading = full.subs({gds1: 0, gds2: 0})
    check_unit("cascode pole, leading term", leading, units, "rad/s")

    beta, omega4, omega5, omega6 = (x[name] for name in ("beta", "omega4", "omega5", "omega6"))
    lower_margin = omega4 / (beta * omega5)
    upper_margin = omega6 / omega4
    check_unit("margin to the lower bound", lower_margin, units, "1")
    check_unit("margin to the upper bound", upper_margin, units, "1")
    return Derivation(crossing, full, leading, lower_margin, upper_margin)


@functools.cache
def _functions():
    made = derivation()
    x = _symbols()
    return {
        "unity_gain": numeric((x["gm"], x["load"]), made.unity_gain),
        "cascode_pole": numeric((x["gm2"], x["gmb2"], x["c_node"]), made.cascode_pole),
    }


def unity_gain(gm, load):
    """Unity-gain frequency (rad/s) of a transconductance GM (S) into a capacitance LOAD (F)."""
    return scalar(_functions()["unity_gain"](positive("gm", gm), positive("load", load)))


def cascode_pole(gm2, gmb2, c_node):
    """Pole (rad/s) at the cascode source of a cascode with GM2 and body transconductance GMB2 (S), and a
    capacitance C_NODE (F) on that node."""
    values = (positive("gm2", gm2), number("gmb2", gmb2, low=0.0, low_open=False), positive("c_node", c_node))
    return scalar(_functions()["cascode_pole"](*values))


@dataclass(frozen=True)
class Placement:
    """Where ω4 lies against the window of inequality 4.27.

    fails is None when the placement holds, 'lower' when ω4 ≤ β·ω5, 'upper' when ω4 ≥ ω6, and 'window' when
    β·ω5 ≥ ω6 so that no ω4 can hold. factor is None when it holds, otherwise the ratio that ω4 must exceed in
    rising ('lower') or in falling ('upper'), or that ω6/(β·ω5) must exceed ('window'). The margins are
    ω4/(β·ω5) and ω6/ω4, both above 1 when the placement holds."""
    lower: float
    upper: float
    omega4: float
    holds: bool
    fails: str | None
    factor: float | None
    lower_margin: float
    upper_margin: float
    message: str

    @property
    def margin(self):
        return min(self.lower_margin, self.upper_margin)


def _single(name, array):
    if array.ndim != 0:
        raise ModelError(f"{name} must be a single number, got an array of shape {array.shape}")
    return float(array)


def placement(beta, omega5, omega4, omega6):
    """Inequality 4.27 for a feedback factor BETA in (0, 1] and the frequencies OMEGA5, OMEGA4 and OMEGA6 (rad/s)."""
    beta = _single("beta", number("beta", beta, low=0.0, high=1.0, high_open=False))
    omega5 = _single("omega5", positive("omega5", omega5))
    omega4 = _single("omega4", positive("omega4", omega4))
    omega6 = _single("omega6", positive("omega6", omega6))
    lower = beta * omega5
    lower_margin, upper_margin = omega4 / lower, omega6 / omega4
    bounds = f"β·ω5 = {lower:.4g} rad/s, ω4 = {omega4:.4g} rad/s, ω6 = {omega6:.4g} rad/s"

    if lower >= omega6:
        factor = lower / omega6
        fails = "window"
        message = (f"no ω4 fits, because the main second pole is not above the closed-loop bandwidth ({bounds}). "
                   f"ω6/(β·ω5) must rise by more than {factor:.4g} times, with more cascode gm or less "
                   f"capacitance on the cascode source, or a lower main-amplifier gm.")
    elif omega4 <= lower:
        factor = lower / omega4
        fails = "lower"
        message = (f"ω4 is not above the closed-loop bandwidth ({bounds}). The booster must be faster by more "
                   f"than {factor:.4g} times, with more booster gm or less load on its output.")
    elif omega4 >= omega6:
        factor = omega4 / omega6
        fails = "upper"
        message = (f"ω4 is not below the main second pole ({bounds}). The booster must be slower by more than "
                   f"{factor:.4g} times, with less booster gm or more load on its output.")
    else:
        factor = None
        fails = None
        message = f"ω4 lies inside the window ({bounds}), margins {lower_margin:.4g} and {upper_margin:.4g}."
    return Placement(lower, omega6, omega4, fails is None, fails, factor, lower_margin, upper_margin, message)


def loop_placement(beta, omega5, loop, omega6):
    """Inequality 4.27 with ω4 the unity-gain frequency of LOOP, a booster_loop.Loop."""
    if not isinstance(loop, Loop):
        raise ModelError(f"loop must be a booster loop, got {loop!r}")
    return placement(beta, omega5, loop.unity_gain, omega6)


def worst(placements):
    """The placement with the least margin. Of placements with equal margins the first one given is returned."""
    if isinstance(placements, (str, bytes, Placement)) or not hasattr(placements, "__iter__"):
        raise ModelError(f"placements must be a sequence of Placement, got {placements!r}")
    items = list(placements)
    if not items:
        raise ModelError("placements is empty")
    for item in items:
        if not isinstance(item, Placement):
            raise ModelError(f"placements must hold Placement only, got {item!r}")
    return min(items, key=lambda item: item.margin)
