"""Settling of the residue amplifier in the amplify phase: slewing, then linear settling.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 3.3.2. The middle segment
of its equation 3.11 multiplies the slewing and linear exponents where the derivation adds them, and that segment
ends at (τ + T_s)ξ where the slewing time runs out at (τ + T_s/2)ξ (the design review, finding R2). The printed
form is kept as printed_3_11 and the printed_* functions for comparison, and no result is taken from it.
Equations 3.1, 3.6 and 3.7 agree with the derivation.
"""

import functools
from dataclasses import dataclass

import numpy as np
import sympy as sp

from .common import ModelError, check_unit, number, numeric, positive, scalar

UNITS = {
    "cs": "F", "cf": "F", "cin": "F", "cout": "F", "load": "F",
    "beta": "1", "gm": "S", "gm_id": "1/V", "tail_current": "A",
    "slew_rate": "V/s", "tau": "s", "step": "V", "tolerance": "V", "x": "V", "half_period": "s",
    "target_time": "s", "vin": "V", "decision": "1", "hold": "V", "vref": "V",
}


@dataclass(frozen=True)
class Derivation:
    feedback_factor: sp.Expr
    effective_load: sp.Expr
    slew_rate: sp.Expr
    time_constant: sp.Expr
    time: sp.Expr
    least_tail_current: sp.Expr
    time_at_tail_current: sp.Expr
    residue_after: sp.Expr
    printed_3_11: sp.Expr
    printed_time: sp.Expr
    printed_least_tail_current: sp.Expr
    residue: sp.Expr
    step_left: sp.Expr


def _symbols():
    names = [name for name in UNITS if name not in ("x", "decision", "vin", "hold")]
    made = dict(zip(names, sp.symbols(names, positive=True)))
    made.update(dict(zip(("x", "decision", "vin", "hold"), sp.symbols("x decision vin hold", real=True))))
    return made


def _units(symbols):
    return {symbol: UNITS[name] for name, symbol in symbols.items()}


def _power_out(expr):
    # sympy writes tau·log(a) as log(a**tau), which the unit check cannot read
    return expr.replace(lambda part: isinstance(part, sp.log) and isinstance(part.args[0], sp.Pow),
                        lambda part: part.args[0].exp * sp.log(part.args[0].base))


def _tidy(expr):
    return sp.together(expr.replace(sp.log, lambda argument: sp.log(sp.cancel(argument))))


def _solve(equation, unknown):
    return [_power_out(root) for root in sp.solve(equation, unknown, check=False)]


def _same(name, first, second):
    if sp.simplify(first - second) != 0:
        raise ArithmeticError(f"{name}: {first} and {second} differ")


@functools.cache
def derivation():
    s = _symbols()
    units = _units(s)
    cs, cf, cin, cout = s["cs"], s["cf"], s["cin"], s["cout"]
    beta, load, gm, gm_id, current = s["beta"], s["load"], s["gm"], s["gm_id"], s["tail_current"]
    slew, tau, step, tolerance, x, half = s["slew_rate"], s["tau"], s["step"], s["tolerance"], s["x"], s["half_period"]
    target = s["target_time"]
    t = sp.Symbol("t", positive=True)
    error = sp.Function("e")

    # amplify-phase half circuit, rates of change driven by the ota current
    rate_in, rate_out, ota = sp.symbols("rate_in rate_out ota")
    units.update({rate_in: "V/s", rate_out: "V/s", ota: "A"})
    rates = sp.solve([sp.Eq((cs + cin) * rate_in + cf * (rate_in - rate_out), 0),
                      sp.Eq(cout * rate_out + cf * (rate_out - rate_in), ota)], [rate_in, rate_out], dict=True)[0]
    feedback = sp.factor(rates[rate_in] / rates[rate_out])
    effective = sp.factor(ota / rates[rate_out])
    check_unit("feedback factor", feedback, units, "1")
    check_unit("effective load", effective, units, "F")
    _same("effective load against equation 3.6", effective, cout + cf * (cs + cin) / (cs + cf + cin))

    # slewing: the whole tail current charges the load, differentially
    output = sp.Function("v")
    slewing = sp.dsolve(sp.Eq(load * output(t).diff(t), current), output(t), ics={output(0): 0}).rhs
    slew_rate = sp.simplify(slewing.diff(t))
    check_unit("slew rate", slew_rate, units, "V/s")

    # linear: load·dv/dt = gm·v_id with v_id = beta·e, so e decays
    decay = sp.dsolve(sp.Eq(load * error(t).diff(t), -gm * beta * error(t)), error(t), ics={error(0): step}).rhs
    time_constant = sp.simplify(-decay / decay.diff(t))
    check_unit("time constant", time_constant, units, "s")

    # the ota leaves slewing where its small-signal current reaches the tail current
    boundary = _solve(sp.Eq(gm * beta * error(t), current), error(t))[0]
    _same("slewing boundary", boundary, slew_rate * time_constant)

    # two-segment error equation: de/dt = -slew while e > slew·tau, -e/tau below
    slew_error = sp.dsolve(sp.Eq(error(t).diff(t), -slew), error(t), ics={error(0): step}).rhs
    corner = _solve(sp.Eq(slew_error, slew * tau), t)[0]
    start = sp.Symbol("start", positive=True)
    units[start] = "V"
    linear_error = sp.dsolve(sp.Eq(error(t).diff(t), -error(t) / tau), error(t), ics={error(0): start}).rhs
    linear_time = _solve(sp.Eq(linear_error, tolerance), t)[0]
    slew_only = _solve(sp.Eq(slew_error, tolerance), t)[0]
    linear_only = linear_time.subs(start, step)
    both = corner + linear_time.subs(start, slew * tau)
    _same("time at step = slew·tau", both.subs(step, slew * tau), linear_only.subs(step, slew * tau))
    _same("time at tolerance = slew·tau", both.subs(tolerance, slew * tau), slew_only.subs(tolerance, slew * tau))
    branches = (slew_only, linear_only, both)
    time = sp.Piecewise((0, step <= tolerance), (slew_only, slew * tau <= tolerance), (linear_only, step <= slew * tau),
                        (both, True))
    check_unit("settling time", time, units, "s")

    # per input device gm = gm_id·I/2, so slew·tau no longer holds the current
    device = {slew: slew_rate, tau: time_constant.subs(gm, gm_id * current / 2)}
    product = sp.simplify((slew * tau).subs(device))
    check_unit("slew rate times time constant", product, units, "V")
    if current in product.free_symbols:
        raise ArithmeticError(f"slew·tau = {product} still holds the tail current")
    at_current = [_tidy(branch.subs(device)) for branch in branches]
    time_at_current = sp.Piecewise((0, step <= tolerance), (at_current[0], product <= tolerance),
                                   (at_current[1], step <= product), (at_current[2], True))
    check_unit("settling time at a tail current", time_at_current, units, "s")
    least = [_solve(sp.Eq(branch, target), current) for branch in at_current]
    if any(len(roots) != 1 for roots in least):
        raise ArithmeticError(f"least tail current has roots {least}")
    least_current = sp.Piecewise((0, step <= tolerance), (least[0][0], product <= tolerance),
                                 (least[1][0], step <= product), (least[2][0], True))
    check_unit("least tail current", least_current, units, "A")

    # output reached after half a period for a positive step, then made odd
    size = sp.Symbol("size", positive=True)
    units[size] = "V"
    upper = _solve(sp.Eq(corner.subs(step, size), half), size)[0]
    reached = sp.Piecewise(
        (size - linear_error.subs({start: size, t: half}), size <= slew * tau),
        (size - linear_error.subs({start: slew * tau, t: half - corner.subs(step, size)}), size <= upper),
        (size - slew_error.subs({step: size, t: half}), True))
    residue_after = sp.sign(x) * reached.subs(size, sp.Abs(x))
    check_unit("residue after half a period", residue_after, units, "V")
    _same("upper boundary", upper, slew * (tau + half))

    # equation 3.11 as printed, with T_s = 2·half_period and xi the slew rate
    period = 2 * half
    printed = sp.Piecewise(
        (x * (1 - sp.exp(-period / (2 * tau))), sp.Abs(x) <= tau * slew),
        (x - sp.sign(x) * tau * slew * sp.exp(-(sp.Abs(x) / (tau * slew) - 1) * period / (2 * tau)),
         sp.Abs(x) <= (tau + period) * slew),
        (sp.sign(x) * slew * period / 2, True))
    check_unit("printed equation 3.11", printed, units, "V")

    # printed middle segment solved for the half period that leaves TOLERANCE
    middle_error = tau * slew * sp.exp(-(step / (tau * slew) - 1) * period / (2 * tau))
    middle = _solve(sp.Eq(middle_error, tolerance), half)[0]
    printed_time = sp.Piecewise((0, step <= tolerance), (linear_only, step <= slew * tau), (middle, True))
    check_unit("printed settling time", printed_time, units, "s")
    printed_least = _solve(sp.Eq(_tidy(middle.subs(device)), target), current)
    if len(printed_least) != 1:
        raise ArithmeticError(f"printed least tail current has roots {printed_least}")
    printed_least = sp.Piecewise((0, step <= tolerance), (least[1][0], step <= product), (printed_least[0], True))
    check_unit("printed least tail current", printed_least, units, "A")

    # charge at the phi2 edge: ota input node, and the output node with cf's bottom plate
    vin, decision, hold, vref = s["vin"], s["decision"], s["hold"], s["vref"]
    v_input, v_output = sp.symbols("v_input v_output", real=True)
    units.update({v_input: "V", v_output: "V"})
    input_before = cs * (0 - vin) + cf * (0 - vin)
    input_after = cs * (v_input - decision * vref) + cf * (v_input - v_output) + cin * v_input
    output_before = cout * hold + cf * (vin - 0)
    output_after = cout * v_output + cf * (v_output - v_input)
    edge = sp.solve([sp.Eq(input_before, input_after), sp.Eq(output_before, output_after)], [v_input, v_output],
                    dict=True)[0]
    settled = _solve(sp.Eq(input_before, input_after.subs(v_input, 0)), v_output)[0]
    residue = sp.expand(settled)
    _same("residue against equation 3.1", residue, (1 + cs / cf) * vin - cs / cf * decision * vref)
    step_left = sp.factor(residue - edge[v_output])
    check_unit("residue", residue, units, "V")
    check_unit("step left", step_left, units, "V")

    return Derivation(feedback, effective, slew_rate, time_constant, time, least_current, time_at_current,
                      residue_after, printed, printed_time, printed_least, residue, step_left)


@functools.cache
def _functions():
    made = derivation()
    s = _symbols()

    def take(*names):
        return tuple(s[name] for name in names)

    at_current = take("tail_current", "step", "beta", "load", "gm_id", "tolerance")
    least = take("target_time", "step", "beta", "load", "gm_id", "tolerance")
    after = take("x", "slew_rate", "tau", "half_period")
    settle = take("step", "slew_rate", "tau", "tolerance")
    return {
        "feedback_factor": numeric(take("cs", "cf", "cin"), made.feedback_factor),
        "effective_load": numeric(take("cs", "cf", "cin", "cout"), made.effective_load),
        "slew_rate": numeric(take("tail_current", "load"), made.slew_rate),
        "time_constant": numeric(take("gm", "beta", "load"), made.time_constant),
        "time": numeric(settle, made.time),
        "least_tail_current": numeric(least, made.least_tail_current),
        "time_at_tail_current": numeric(at_current, made.time_at_tail_current),
        "residue_after": numeric(after, made.residue_after),
        "printed_3_11": numeric(after, made.printed_3_11),
        "printed_time": numeric(settle, made.printed_time),
        "printed_least_tail_current": numeric(least, made.printed_least_tail_current),
        "residue": numeric(take("vin", "decision", "vref", "cs", "cf"), made.residue),
        "step_left": numeric(take("vin", "decision", "hold", "vref", "cs", "cf", "cin", "cout"), made.step_left),
    }


def _evaluate(name, *values):
    # numpy.select evaluates every branch, so the unused ones may divide by zero
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        result = np.asarray(_functions()[name](*values), dtype=float)
    shape = np.broadcast_shapes(*(np.shape(value) for value in values))
    return scalar(np.broadcast_to(result, shape).copy() if shape else result)


def _capacitance(name, value):
    return number(name, value, low=0.0, low_open=False)


def _beta(value):
    return number("beta", value, low=0.0, high=1.0, high_open=False)


def _step(value):
    return number("step", value, low=0.0, low_open=False)


def feedback_factor(cs, cf, cin):
    """Feedback factor beta = Cf/(Cs + Cf + Cin) of the amplify phase, capacitances in F."""
    return _evaluate("feedback_factor", positive("cs", cs), positive("cf", cf), _capacitance("cin", cin))


def effective_load(cs, cf, cin, cout):
    """Capacitance C_Leff (F) that the ota output sees in the amplify phase, per side."""
    return _evaluate("effective_load", positive("cs", cs), positive("cf", cf), _capacitance("cin", cin),
                     _capacitance("cout", cout))


def tail_slew_rate(tail_current, load):
    """Differential slew rate (V/s) of a tail current (A) into an effective load (F)."""
    return _evaluate("slew_rate", positive("tail_current", tail_current), positive("load", load))


def time_constant(tail_current, beta, load, gm_id):
    """Closed-loop time constant (s), one input device carrying half the tail current at gm_id (1/V)."""
    current, gm_id = positive("tail_current", tail_current), positive("gm_id", gm_id)
    return _evaluate("time_constant", gm_id * current / 2, _beta(beta), positive("load", load))


def time(step, slew_rate, tau, tolerance):
    """Time (s) for a differential step (V) to come within TOLERANCE (V) of its final value.

    The output slews at SLEW_RATE (V/s) while the error is above slew_rate·tau, then settles with the time
    constant TAU (s). A step at or below the tolerance takes no time."""
    return _evaluate("time", _step(step), positive("slew_rate", slew_rate), positive("tau", tau),
                     positive("tolerance", tolerance))


def _sizing(step, beta, load, gm_id, tolerance):
    return _step(step), _beta(beta), positive("load", load), positive("gm_id", gm_id), positive("tolerance", tolerance)


def time_at_tail_current(tail_current, step, beta, load, gm_id, tolerance):
    """Settling time (s) of STEP (V) to TOLERANCE (V) with a tail current (A), gm_id (1/V) per input device."""
    return _evaluate("time_at_tail_current", positive("tail_current", tail_current),
                     *_sizing(step, beta, load, gm_id, tolerance))


def least_tail_current(target_time, step, beta, load, gm_id, tolerance):
    """Least tail current (A) that settles STEP (V) to TOLERANCE (V) within TARGET_TIME (s).

    Settling time times tail current is a constant at a fixed gm_id, so the result is exact. A step at or below
    the tolerance needs no current and gives 0."""
    return _evaluate("least_tail_current", positive("target_time", target_time),
                     *_sizing(step, beta, load, gm_id, tolerance))


def residue_after(x, slew_rate, tau, half_period):
    """Output change (V) reached after HALF_PERIOD (s) for an input step X (V), the corrected g(x) of
    equation 3.11. Odd in X."""
    return _evaluate("residue_after", number("x", x), positive("slew_rate", slew_rate), positive("tau", tau),
                     positive("half_period", half_period))


def printed_3_11(x, slew_rate, tau, half_period):
    """g(x) of equation 3.11 exactly as printed, T_s = 2·HALF_PERIOD. For comparison only."""
    return _evaluate("printed_3_11", number("x", x), positive("slew_rate", slew_rate), positive("tau", tau),
                     positive("half_period", half_period))


def printed_time(step, slew_rate, tau, tolerance):
    """Half period (s) at which equation 3.11 as printed leaves TOLERANCE (V) of STEP (V). For comparison only.

    Raises ModelError where the printed middle segment has no positive solution (slew_rate·tau at or below the
    tolerance with the step above slew_rate·tau)."""
    values = (_step(step), positive("slew_rate", slew_rate), positive("tau", tau), positive("tolerance", tolerance))
    step, slew_rate, tau, tolerance = values
    if np.any((step > slew_rate * tau) & (slew_rate * tau <= tolerance)):
        raise ModelError("the printed middle segment of equation 3.11 settles no step above slew_rate·tau "
                         "when slew_rate·tau is at or below the tolerance")
    return _evaluate("printed_time", *values)


def printed_least_tail_current(target_time, step, beta, load, gm_id, tolerance):
    """Tail current (A) at which equation 3.11 as printed settles STEP (V) to TOLERANCE (V) in TARGET_TIME (s).
    For comparison only."""
    values = (positive("target_time", target_time), *_sizing(step, beta, load, gm_id, tolerance))
    _, step, beta, _, gm_id, tolerance = values
    reach = 2 / (beta * gm_id)
    if np.any((step > reach) & (reach <= tolerance)):
        raise ModelError("the printed middle segment of equation 3.11 settles no step above 2/(beta·gm_id) "
                         "when 2/(beta·gm_id) is at or below the tolerance")
    return _evaluate("printed_least_tail_current", *values)


def _decision(value):
    array = number("decision", value)
    if not np.all(np.isin(array, (-1.0, 0.0, 1.0))):
        raise ModelError(f"decision must be -1, 0 or 1, got {value!r}")
    return array


def residue(vin, decision, vref, cs, cf):
    """Settled differential residue (V) of input VIN (V) with the sub-ADC decision -1, 0 or 1 and reference VREF."""
    return _evaluate("residue", number("vin", vin), _decision(decision), positive("vref", vref), positive("cs", cs),
                     positive("cf", cf))


def step_left(vin, decision, hold, vref, cs, cf, cin, cout):
    """Differential step (V) left to the ota right after the phi2 edge.

    The residue minus the output that charge sharing sets at the edge, from the held previous output HOLD (V),
    with CS, CF, CIN (ota input) and COUT (output) per side in F. Voltages are differential. The result is signed,
    and time takes its magnitude."""
    return _evaluate("step_left", number("vin", vin), _decision(decision), number("hold", hold), positive("vref", vref),
                     positive("cs", cs), positive("cf", cf), _capacitance("cin", cin), _capacitance("cout", cout))
