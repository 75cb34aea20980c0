"""Loop gain of one booster closed through its cascode: unity-gain frequency ω4, second pole and phase margin.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), sections 4.5 and 4.6. The booster
output (gn) drives the cascode gate, the cascode source (xn) follows it, the diode-connected level shifter carries
xn to the sensing node (dn), and the pair with its mirror load (mirror node mn) drives the booster output again. The
PMOS booster is the mirror image and takes the same inputs as magnitudes.

The main amplifier's output is a small-signal ground for this loop, because the main loop is closed and holds it.
The lower device is a conductance gds1 with its gate at ground, the shifter's feed and the pair's tail are ideal
current sources, and the tail node carries no capacitance. c_g is all of the booster output's capacitance: the
cascode gate, wiring and coupling to the other side. Frequencies are in rad/s, the phase margin in degrees.
"""

import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

from .common import ModelError, check_unit, number, numeric

INPUTS = ("gm2", "gmb2", "gds2", "gds1", "c_x", "gm_shift", "c_d", "gm_pair", "gm_mirror", "c_m", "g_out", "c_g")
UNITS = {"gm2": "S", "gmb2": "S", "gds2": "S", "gds1": "S", "c_x": "F", "gm_shift": "S", "c_d": "F",
         "gm_pair": "S", "gm_mirror": "S", "c_m": "F", "g_out": "S", "c_g": "F", "s": "rad/s",
         "v_gate": "V", "v_x": "V", "v_d": "V", "v_tail": "V", "v_m": "V", "v_return": "V"}
VOLTAGES = ("v_gate", "v_x", "v_d", "v_tail", "v_m", "v_return")
MAY_BE_ZERO = ("gmb2", "gds2", "gds1")


@dataclass(frozen=True)
class Derivation:
    loop_gain: sp.Expr
    dc_gain: sp.Expr
    unity_gain_estimate: sp.Expr
    output_pole: sp.Expr
    mirror_pole: sp.Expr
    mirror_zero: sp.Expr
    inner_poles: tuple
    sensing_ratio: sp.Expr


def _symbols():
    return {name: sp.Symbol(name) if name in VOLTAGES + ("s",) else sp.Symbol(name, positive=True) for name in UNITS}


@functools.cache
def derivation():
    x = _symbols()
    units = {symbol: UNITS[name] for name, symbol in x.items()}
    s = x["s"]
    v_gate, v_x, v_d, v_tail, v_m, v_return = (x[name] for name in VOLTAGES)
    gm2, gmb2, gds2, gds1, c_x = (x[name] for name in ("gm2", "gmb2", "gds2", "gds1", "c_x"))
    gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g = (x[name] for name in INPUTS[5:])

    # loop broken at the booster output, v_gate drives the cascode gate and v_return comes back
    nodes = [
        sp.Eq(gm2 * (v_gate - v_x) - gmb2 * v_x - gds2 * v_x + gm_shift * (v_d - v_x), s * c_x * v_x + gds1 * v_x),
        sp.Eq(0, s * c_d * v_d + gm_shift * (v_d - v_x)),
        sp.Eq(gm_pair * (v_d - v_tail) + gm_pair * (0 - v_tail), 0),
        sp.Eq(-gm_mirror * v_m - gm_pair * (0 - v_tail), s * c_m * v_m),
        sp.Eq(-gm_mirror * v_m - gm_pair * (v_d - v_tail), (s * c_g + g_out) * v_return),
    ]
    solved = sp.solve(nodes, [v_x, v_d, v_tail, v_m, v_return], dict=True)[0]
    loop_gain = sp.factor(sp.simplify(-solved[v_return] / v_gate))
    check_unit("loop gain", loop_gain, units, "1")

    dc_gain = sp.simplify(loop_gain.subs(s, 0))
    check_unit("loop gain at DC", dc_gain, units, "1")
    estimate = sp.simplify(dc_gain * g_out / c_g)
    check_unit("unity-gain frequency, one pole", estimate, units, "rad/s")

    # poles by factor, each named by the capacitance it holds
    numerator, denominator = sp.fraction(loop_gain)
    linear, quadratic = {}, None
    for factor, _ in sp.factor_list(denominator, s)[1]:
        degree = sp.degree(factor, s)
        if degree == 1:
            held = factor.free_symbols & {c_g, c_m}
            if len(held) != 1:
                raise ArithmeticError(f"a pole of the booster loop belongs to no single node: {factor}")
            linear[held.pop()] = sp.solve(factor, s)[0]
        elif degree == 2:
            quadratic = sp.Poly(factor, s).all_coeffs()
    if set(linear) != {c_g, c_m} or quadratic is None:
        raise ArithmeticError("the booster loop does not factor into output, mirror and inner poles")
    zeros = [sp.solve(factor, s)[0] for factor, _ in sp.factor_list(numerator, s)[1] if sp.degree(factor, s) == 1]
    if len(zeros) != 1:
        raise ArithmeticError("the booster loop has other zeros than the mirror's")

    # the small root is taken as c/(a·large) to avoid cancellation when the inner poles lie far apart
    a, b, c = quadratic
    large = (-b - sp.sqrt(b**2 - 4 * a * c)) / (2 * a)
    small = c / (a * large)
    if sp.simplify(small * large - c / a) != 0 or sp.simplify(small + large + b / a) != 0:
        raise ArithmeticError("the inner poles do not solve their quadratic")

    output_pole, mirror_pole, mirror_zero = -linear[c_g], -linear[c_m], -zeros[0]
    inner = (sp.simplify(-small), sp.simplify(-large))
    for name, pole in (("output pole", output_pole), ("mirror pole", mirror_pole), ("mirror zero", mirror_zero),
                       ("lower inner pole", inner[0]), ("upper inner pole", inner[1])):
        check_unit(name, pole, units, "rad/s")

    # sensing node over cascode source in a mode of the inner pair, which names the node of each inner pole
    ratio = sp.solve(nodes[1], v_d)[0] / v_x
    check_unit("sensing over cascode source", ratio, units, "1")
    return Derivation(loop_gain, dc_gain, estimate, output_pole, mirror_pole, mirror_zero, inner, ratio)


@functools.cache
def _functions():
    made = derivation()
    x = _symbols()
    symbols = tuple(x[name] for name in INPUTS)
    return {
        "loop_gain": numeric(symbols + (x["s"],), made.loop_gain),
        "dc_gain": numeric(symbols, made.dc_gain),
        "output_pole": numeric(symbols, made.output_pole),
        "mirror_pole": numeric(symbols, made.mirror_pole),
        "mirror_zero": numeric(symbols, made.mirror_zero),
        "inner_poles": [numeric(symbols, pole) for pole in made.inner_poles],
        "sensing_ratio": numeric(symbols + (x["s"],), made.sensing_ratio),
    }


def _values(inputs):
    values = []
    for name in INPUTS:
        low_open = name not in MAY_BE_ZERO
        array = number(name, inputs[name], low=0.0, low_open=low_open)
        if array.ndim != 0:
            raise ModelError(f"{name} must be a single number, got an array of shape {array.shape}")
        values.append(float(array))
    return tuple(values)


@dataclass(frozen=True)
class Loop:
    """One booster loop. poles holds (frequency in rad/s, node) for every pole, lowest first. The second pole is
    the lowest after the dominant one, and second_node names the node that holds it: 'output', 'cascode source',
    'sensing' or 'mirror'."""
    dc_gain: float
    unity_gain: float
    second_pole: float
    second_node: str
    phase_margin: float
    poles: tuple
    zero: float

    @property
    def dominant_node(self):
        return self.poles[0][1]


def loop_gain(omega, *, gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g):
    """Complex loop gain T(jω) at OMEGA (rad/s), positive at DC for negative feedback."""
    inputs = dict(gm2=gm2, gmb2=gmb2, gds2=gds2, gds1=gds1, c_x=c_x, gm_shift=gm_shift, c_d=c_d, gm_pair=gm_pair,
                  gm_mirror=gm_mirror, c_m=c_m, g_out=g_out, c_g=c_g)
    omega = number("omega", omega, low=0.0, low_open=False)
    result = _functions()["loop_gain"](*_values(inputs), 1j * omega)
    return complex(result) if np.ndim(result) == 0 else np.asarray(result, dtype=complex)


def loop(*, gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g):
    """Unity-gain frequency, second pole and phase margin of a booster loop.

    gm2, gmb2 and gds2 are the cascode's (S), gds1 the lower device's, c_x the cascode source's capacitance (F).
    gm_shift is the level shifter's gm and c_d the sensing node's capacitance. gm_pair is the gm of one device of
    the booster pair, gm_mirror that of one mirror device and c_m the mirror node's capacitance. g_out and c_g load
    the booster output. gmb2, gds2 and gds1 may be zero. Raises ModelError when the loop gain at DC is not above 1."""
    inputs = dict(gm2=gm2, gmb2=gmb2, gds2=gds2, gds1=gds1, c_x=c_x, gm_shift=gm_shift, c_d=c_d, gm_pair=gm_pair,
                  gm_mirror=gm_mirror, c_m=c_m, g_out=g_out, c_g=c_g)
    values = _values(inputs)
    checked = dict(zip(INPUTS, values))
    functions = _functions()
    dc_gain = float(functions["dc_gain"](*values))
    if dc_gain <= 1.0:
        raise ModelError(f"the booster loop gain at DC is {dc_gain:.4g}, so it has no unity-gain frequency")

    # each inner pole is named by the node that stores more of its mode's energy
    output_pole = float(functions["output_pole"](*values))
    poles = [(output_pole, "output"), (float(functions["mirror_pole"](*values)), "mirror")]
    for pole in functions["inner_poles"]:
        frequency = float(pole(*values))
        ratio = abs(complex(functions["sensing_ratio"](*values, -frequency)))
        sensing = checked["c_d"] * ratio**2 > checked["c_x"]
        poles.append((frequency, "sensing" if sensing else "cascode source"))
    poles.sort(key=lambda pole: pole[0])
    zero = float(functions["mirror_zero"](*values))

    # |T| falls monotonically and is below 1 at the one-pole estimate, so bisect below it
    def magnitude(omega):
        return abs(complex(functions["loop_gain"](*values, 1j * omega)))

    low, high = 0.0, dc_gain * output_pole
    for _ in range(200):
        middle = 0.5 * (low + high)
        if magnitude(middle) > 1.0:
            low = middle
        else:
            high = middle
        if high - low <= 1e-14 * high:
            break
    unity_gain = 0.5 * (low + high)

    phase = math.degrees(math.atan(unity_gain / zero) - sum(math.atan(unity_gain / pole) for pole, _ in poles))
    second_pole, second_node = poles[1]
    return Loop(dc_gain, unity_gain, second_pole, second_node, 180.0 + phase, tuple(poles), zero)
