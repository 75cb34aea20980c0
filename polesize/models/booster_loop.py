"""Loop gain of one booster closed through its cascode: unity-gain frequency ω4, second pole and phase margin.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), sections 4.5 and 4.6. The booster
output (gn) drives the cascode gate, the cascode source (xn) follows it, the diode-connected level shifter carries
xn to the sensing node (dn), and the pair with its mirror load (mirror node mn) drives the booster output again. The
PMOS booster is the mirror image and takes the same inputs as magnitudes.

The main amplifier's output is a small-signal ground for this loop, because the main loop is closed and holds it.
The lower device is a conductance gds1 with its gate at ground, the shifter's feed and the pair's tail are ideal
current sources, and the tail node carries no capacitance. c_gs is the cascode's gate-source capacitance, placed
between the booster output and the cascode source. Because the source follows the gate, the output sees only
c_gs·(1 − A_x) of it, with A_x the follower gain. c_g is the rest of the output's capacitance: the cascode gate's
gate-drain and gate-bulk parts, the booster's own output devices, wiring and coupling to the other side. c_x is
the cascode source's capacitance without c_gs. Frequencies are in rad/s, the phase margin in degrees.

The loop is broken at the booster's output current, as a probe between the output devices and the rest of the net
breaks it, so the output node keeps its whole load, c_gs included.
"""

import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

from .common import ModelError, check_unit, number, numeric

INPUTS = ("gm2", "gmb2", "gds2", "gds1", "c_x", "gm_shift", "c_d", "gm_pair", "gm_mirror", "c_m", "g_out", "c_g",
          "c_gs")
UNITS = {"gm2": "S", "gmb2": "S", "gds2": "S", "gds1": "S", "c_x": "F", "gm_shift": "S", "c_d": "F",
         "gm_pair": "S", "gm_mirror": "S", "c_m": "F", "g_out": "S", "c_g": "F", "c_gs": "F", "s": "rad/s",
         "v_gate": "V", "v_x": "V", "v_d": "V", "v_tail": "V", "v_m": "V", "i_test": "A"}
VOLTAGES = ("v_gate", "v_x", "v_d", "v_tail", "v_m")
MAY_BE_ZERO = ("gmb2", "gds2", "gds1", "c_gs")

# nodes of the output and inner poles, in the order of the node matrix
NODES = ("output", "cascode source", "sensing")


@dataclass(frozen=True)
class Derivation:
    loop_gain: sp.Expr
    dc_gain: sp.Expr
    follower_gain: sp.Expr
    unity_gain_estimate: sp.Expr
    mirror_pole: sp.Expr
    mirror_zero: sp.Expr
    follower_lead: sp.Expr
    node_polynomial: tuple
    inner_poles: tuple
    conductance: sp.Matrix
    capacitance: sp.Matrix


def _symbols():
    return {name: sp.Symbol(name) if name in VOLTAGES + ("s", "i_test") else sp.Symbol(name, positive=True)
            for name in UNITS}


def _roots_of_quadratic(coefficients):
    # the small root is taken as c/(a·large) to avoid cancellation when the roots lie far apart
    a, b, c = coefficients
    large = (-b - sp.sqrt(b**2 - 4 * a * c)) / (2 * a)
    small = c / (a * large)
    if sp.simplify(small * large - c / a) != 0 or sp.simplify(small + large + b / a) != 0:
        raise ArithmeticError("the inner poles do not solve their quadratic")
    return sp.simplify(-small), sp.simplify(-large)


@functools.cache
def derivation():
    x = _symbols()
    units = {symbol: UNITS[name] for name, symbol in x.items()}
    s, i_test = x["s"], x["i_test"]
    v_gate, v_x, v_d, v_tail, v_m = (x[name] for name in VOLTAGES)
    gm2, gmb2, gds2, gds1, c_x = (x[name] for name in ("gm2", "gmb2", "gds2", "gds1", "c_x"))
    gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g, c_gs = (x[name] for name in INPUTS[5:])

    # loop broken at the booster's output current, i_test put in its place and the pair's current returned
    nodes = [
        sp.Eq(i_test + s * c_gs * (v_x - v_gate), (s * c_g + g_out) * v_gate),
        sp.Eq(gm2 * (v_gate - v_x) - gmb2 * v_x - gds2 * v_x + gm_shift * (v_d - v_x) + s * c_gs * (v_gate - v_x),
              s * c_x * v_x + gds1 * v_x),
        sp.Eq(0, s * c_d * v_d + gm_shift * (v_d - v_x)),
        sp.Eq(gm_pair * (v_d - v_tail) + gm_pair * (0 - v_tail), 0),
        sp.Eq(-gm_mirror * v_m - gm_pair * (0 - v_tail), s * c_m * v_m),
    ]
    solved = sp.solve(nodes, list(x[name] for name in VOLTAGES), dict=True)[0]
    returned = (-gm_mirror * v_m - gm_pair * (v_d - v_tail)).subs(solved)
    loop_gain = sp.factor(sp.simplify(-returned / i_test))
    check_unit("loop gain", loop_gain, units, "1")

    # one pole, with the output seeing c_gs·(1 − A_x)
    dc_gain = sp.simplify(loop_gain.subs(s, 0))
    check_unit("loop gain at DC", dc_gain, units, "1")
    follower = sp.simplify((solved[v_x] / solved[v_gate]).subs(s, 0))
    check_unit("follower gain", follower, units, "1")
    estimate = sp.simplify(dc_gain * g_out / (c_g + c_gs * (1 - follower)))
    check_unit("unity-gain frequency, one pole", estimate, units, "rad/s")

    # the mirror's doublet, the follower's lead through c_gs, and the cubic of the output and inner nodes
    numerator, denominator = sp.fraction(loop_gain)
    mirror_pole, cubic = None, None
    for factor, _ in sp.factor_list(denominator, s)[1]:
        degree = sp.degree(factor, s)
        if degree == 1 and c_m in factor.free_symbols:
            mirror_pole = -sp.solve(factor, s)[0]
        elif degree == 3:
            cubic = factor
        elif degree > 0:
            raise ArithmeticError(f"an unexpected factor in the booster loop's denominator: {factor}")
    if mirror_pole is None or cubic is None:
        raise ArithmeticError("the booster loop does not factor into the mirror pole and a cubic of the other nodes")
    mirror_zero, lead = None, sp.Integer(0)
    for factor, _ in sp.factor_list(numerator, s)[1]:
        degree = sp.degree(factor, s)
        if degree == 1 and c_m in factor.free_symbols:
            mirror_zero = -sp.solve(factor, s)[0]
        elif degree == 1 and c_gs in factor.free_symbols:
            constant, slope = sp.Poly(factor, s).all_coeffs()[::-1]
            lead = sp.simplify(slope / constant)
        elif degree > 0:
            raise ArithmeticError(f"the booster loop has other zeros than the mirror's and the follower's: {factor}")
    if mirror_zero is None:
        raise ArithmeticError("the booster loop has no mirror zero")
    check_unit("mirror pole", mirror_pole, units, "rad/s")
    check_unit("mirror zero", mirror_zero, units, "rad/s")
    check_unit("follower lead", lead * s, units, "1")

    coefficients = sp.Poly(cubic, s).all_coeffs()[::-1]
    polynomial = tuple(sp.simplify(coefficient / coefficients[0]) for coefficient in coefficients)
    check_unit("node polynomial", sum(term * s**power for power, term in enumerate(polynomial)), units, "1")

    # node matrix of output, cascode source and sensing with the loop broken
    rows = [sp.expand(equation.rhs - equation.lhs).subs(i_test, 0) for equation in nodes[:3]]
    matrix, _ = sp.linear_eq_to_matrix(rows, [v_gate, v_x, v_d])
    conductance, capacitance = matrix.subs(s, 0), matrix.diff(s)
    for entry in conductance:
        if entry != 0:
            check_unit("node conductance", entry, units, "S")
    for entry in capacitance:
        if entry != 0:
            check_unit("node capacitance", entry, units, "F")

    # inner pair with the gate held still, where c_gs loads the cascode source
    held = sp.Poly(sp.expand(matrix[1:, 1:].det()), s)
    inner = _roots_of_quadratic(held.all_coeffs())
    for name, pole in zip(("lower inner pole", "upper inner pole"), inner):
        check_unit(name, pole, units, "rad/s")
    return Derivation(loop_gain, dc_gain, follower, estimate, mirror_pole, mirror_zero, lead, polynomial, inner,
                      conductance, capacitance)


@functools.cache
def _functions():
    made = derivation()
    x = _symbols()
    symbols = tuple(x[name] for name in INPUTS)
    return {
        "loop_gain": numeric(symbols + (x["s"],), made.loop_gain),
        "dc_gain": numeric(symbols, made.dc_gain),
        "follower_gain": numeric(symbols, made.follower_gain),
        "mirror_pole": numeric(symbols, made.mirror_pole),
        "mirror_zero": numeric(symbols, made.mirror_zero),
        "follower_lead": numeric(symbols, made.follower_lead),
        "node_polynomial": numeric(symbols, list(made.node_polynomial)),
        "conductance": numeric(symbols, made.conductance),
        "capacitance": numeric(symbols, made.capacitance),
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


def _node_roots(polynomial):
    """Roots of the node cubic, each refined by Newton steps while they still lower the residue."""
    coefficients = [float(coefficient) for coefficient in polynomial][::-1]
    derivative = np.polyder(coefficients)
    roots = []
    for root in np.roots(coefficients):
        root = complex(root)
        for _ in range(4):
            slope = np.polyval(derivative, root)
            if slope == 0:
                break
            better = root - np.polyval(coefficients, root) / slope
            if abs(np.polyval(coefficients, better)) >= abs(np.polyval(coefficients, root)):
                break
            root = better
        roots.append(root.real if abs(root.imag) <= 1e-12 * abs(root) else root)
    return roots


def _shares(conductance, capacitance, checked, root):
    """Share of the mode at ROOT held by each of NODES, the bridge split evenly between its two nodes.

    A capacitor's share is C·(w_a − w_b)·(v_a − v_b) over wᵀ·C·v, with v and w the right and left null vectors of
    the node matrix at the root, which is also the pole's sensitivity to that capacitor. Where the network is
    reciprocal, as in the inner pair, w equals v and the share is the capacitor's part of the mode's energy,
    C·|v_a − v_b|². The cascode drives its source from the gate through gm2 with only c_gs coming back, so the
    right vector alone would give the output pole to a large c_x that merely follows the gate.
    """
    matrix = np.asarray(conductance, dtype=complex) + root * np.asarray(capacitance, dtype=complex)
    left_vectors, _, right_vectors = np.linalg.svd(matrix)
    right, left = right_vectors[-1].conj(), left_vectors[:, -1].conj()
    total = left @ np.asarray(capacitance, dtype=complex) @ right
    bridge = checked["c_gs"] * (left[0] - left[1]) * (right[0] - right[1])
    parts = (checked["c_g"] * left[0] * right[0] + bridge / 2, checked["c_x"] * left[1] * right[1] + bridge / 2,
             checked["c_d"] * left[2] * right[2])
    return [(part / total).real for part in parts]


@dataclass(frozen=True)
class Loop:
    """One booster loop. poles holds (frequency in rad/s, node) for every pole, lowest first, the magnitude for a
    complex pair. The second pole is the lowest after the dominant one, and second_node names the node that holds
    it: 'output', 'cascode source', 'sensing' or 'mirror'. zero is the mirror's and follower_zero gm2/c_gs, the
    lead of the cascode's gate-source capacitance (inf without it)."""
    dc_gain: float
    unity_gain: float
    second_pole: float
    second_node: str
    phase_margin: float
    poles: tuple
    zero: float
    follower_zero: float = math.inf

    @property
    def dominant_node(self):
        return self.poles[0][1]


def loop_gain(omega, *, gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g, c_gs):
    """Complex loop gain T(jω) at OMEGA (rad/s), positive at DC for negative feedback."""
    inputs = dict(gm2=gm2, gmb2=gmb2, gds2=gds2, gds1=gds1, c_x=c_x, gm_shift=gm_shift, c_d=c_d, gm_pair=gm_pair,
                  gm_mirror=gm_mirror, c_m=c_m, g_out=g_out, c_g=c_g, c_gs=c_gs)
    omega = number("omega", omega, low=0.0, low_open=False)
    result = _functions()["loop_gain"](*_values(inputs), 1j * omega)
    return complex(result) if np.ndim(result) == 0 else np.asarray(result, dtype=complex)


def loop(*, gm2, gmb2, gds2, gds1, c_x, gm_shift, c_d, gm_pair, gm_mirror, c_m, g_out, c_g, c_gs):
    """Unity-gain frequency, second pole and phase margin of a booster loop.

    gm2, gmb2 and gds2 are the cascode's (S), gds1 the lower device's, c_x the cascode source's capacitance without
    c_gs (F). gm_shift is the level shifter's gm and c_d the sensing node's capacitance. gm_pair is the gm of one
    device of the booster pair, gm_mirror that of one mirror device and c_m the mirror node's capacitance. g_out and
    c_g load the booster output, and c_gs, the cascode's gate-source capacitance, bridges it to the cascode source.
    gmb2, gds2, gds1 and c_gs may be zero, and c_gs is zero unless given, which leaves the whole gate capacitance in
    c_g. Raises ModelError when the loop gain at DC is not above 1."""
    inputs = dict(gm2=gm2, gmb2=gmb2, gds2=gds2, gds1=gds1, c_x=c_x, gm_shift=gm_shift, c_d=c_d, gm_pair=gm_pair,
                  gm_mirror=gm_mirror, c_m=c_m, g_out=g_out, c_g=c_g, c_gs=c_gs)
    values = _values(inputs)
    checked = dict(zip(INPUTS, values))
    functions = _functions()
    dc_gain = float(functions["dc_gain"](*values))
    if dc_gain <= 1.0:
        raise ModelError(f"the booster loop gain at DC is {dc_gain:.4g}, so it has no unity-gain frequency")

    # each pole named by the node with the largest share of its mode
    conductance, capacitance = functions["conductance"](*values), functions["capacitance"](*values)
    roots = _node_roots(functions["node_polynomial"](*values))
    poles = []
    for root in roots:
        shares = _shares(conductance, capacitance, checked, root)
        poles.append((float(abs(root)), NODES[int(np.argmax(shares))]))
    mirror_pole = float(functions["mirror_pole"](*values))
    poles.append((mirror_pole, "mirror"))
    poles.sort(key=lambda pole: pole[0])
    zero = float(functions["mirror_zero"](*values))
    lead = float(functions["follower_lead"](*values))

    # first fall of |T| through 1 on a grid around the one-pole estimate, then bisection
    def magnitude(omega):
        return np.abs(functions["loop_gain"](*values, 1j * omega))

    follower = float(functions["follower_gain"](*values))
    estimate = dc_gain * checked["g_out"] / (checked["c_g"] + checked["c_gs"] * (1.0 - follower))
    grid = estimate * np.logspace(-3.0, 3.0, 241)
    falls = np.flatnonzero(magnitude(grid) <= 1.0)
    if not len(falls):
        raise ModelError(f"the booster loop gain stays above 1 up to {grid[-1]:.4g} rad/s")
    low = float(grid[falls[0] - 1]) if falls[0] else 0.0
    high = float(grid[falls[0]])
    for _ in range(200):
        middle = 0.5 * (low + high)
        if float(magnitude(middle)) > 1.0:
            low = middle
        else:
            high = middle
        if high - low <= 1e-14 * high:
            break
    unity_gain = 0.5 * (low + high)

    # every factor's angle from DC, so the phase needs no unwrapping
    lag = sum(np.angle(1 - 1j * unity_gain / root) for root in roots) + math.atan(unity_gain / mirror_pole)
    phase = math.atan(unity_gain / zero) + math.atan(unity_gain * lead) - lag
    second_pole, second_node = poles[1]
    follower_zero = 1.0 / lead if lead > 0 else math.inf
    return Loop(dc_gain, unity_gain, second_pole, second_node, 180.0 + math.degrees(phase), tuple(poles), zero,
                follower_zero)
