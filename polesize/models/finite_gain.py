"""Residue gain of the flip-around MDAC with a finite DC gain, and the INL it leaves in an ideal back end.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 3.3.1, equation 3.2 gives
2/(1 + 2/A0) for Cs = Cf and no input capacitance. The derivation below keeps Cs, Cf and the OTA input
capacitance Cp, so the gain error is 1/(1 + β·A0) with β = Cf/(Cs + Cf + Cp).

The INL is that of the stage followed by an ideal back end of BITS_AFTER bits, read as a ramp test would read it:
the exact width of every code over a ramp from −Vref to +Vref at the converter input, the end codes left out, and
the line through the end points of the inner codes. STAGES_BEFORE ideal 1.5-bit stages can be placed ahead of the
stage. The stage's gain error then repeats as a sawtooth across the converter's input, which the converter's
end-point line does not remove, so a stage further back reads a larger INL than the same stage placed first.
"""

import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

from .common import ModelError, check_unit, largest_within, number, numeric, positive, scalar

BITS_MOST = 16


@dataclass(frozen=True)
class Derivation:
    residue: sp.Expr
    residue_ideal: sp.Expr
    gain: sp.Expr
    gain_error: sp.Expr
    beta: sp.Expr


@functools.cache
def derivation():
    cs, cf, cp, a0 = sp.symbols("cs cf cp a0", positive=True)
    v_in, v_ref, decision, v_x, v_out = sp.symbols("v_in v_ref decision v_x v_out", real=True)
    units = {cs: "F", cf: "F", cp: "F", a0: "1", v_in: "V", v_ref: "V", decision: "1", v_x: "V", v_out: "V"}

    # charge on the OTA input node: sampled with both plates at v_in and the node at ground, then cs to the
    # DAC level and cf flipped to the output
    sampled = -(cs + cf) * v_in
    amplified = cs * (v_x - decision * v_ref) + cf * (v_x - v_out) + cp * v_x
    solved = sp.solve([sp.Eq(sampled, amplified), sp.Eq(v_out, -a0 * v_x)], [v_x, v_out], dict=True)[0]
    residue = sp.simplify(solved[v_out])
    check_unit("residue", residue, units, "V")

    ideal = sp.limit(residue, a0, sp.oo)
    check_unit("ideal residue", ideal, units, "V")
    gain = sp.simplify(sp.diff(residue, v_in))
    beta = cf / (cs + cf + cp)
    gain_error = sp.simplify(1 - residue / ideal)
    check_unit("gain error", gain_error, units, "1")
    if sp.simplify(gain_error - 1 / (1 + beta * a0)) != 0:
        raise ArithmeticError("the gain error is not 1/(1 + beta*a0)")
    return Derivation(residue, ideal, gain, gain_error, beta)


@functools.cache
def _functions():
    made = derivation()
    cs, cf, cp, a0 = sp.symbols("cs cf cp a0", positive=True)
    return {"gain": numeric((cs, cf, cp, a0), made.gain), "gain_error": numeric((cs, cf, cp, a0), made.gain_error)}


def _capacitors(cs, cf, cp):
    return positive("cs", cs), positive("cf", cf), number("cp", cp, low=0.0, low_open=False)


def _a0(a0):
    # an infinite gain is the ideal stage
    return number("a0", a0, low=0.0, infinite=True)


def residue_gain(a0, cs=1.0, cf=1.0, cp=0.0):
    """Closed-loop residue gain, (1 + cs/cf)/(1 + 1/(β·a0)); 2/(1 + 2/a0) for cs = cf and cp = 0."""
    cs, cf, cp = _capacitors(cs, cf, cp)
    a0 = _a0(a0)
    ideal = 1 + cs / cf
    return scalar(ideal * (1 - gain_error(a0, cs, cf, cp)))


def gain_error(a0, cs=1.0, cf=1.0, cp=0.0):
    """Relative shortfall of the residue gain, 1/(1 + β·a0)."""
    cs, cf, cp = _capacitors(cs, cf, cp)
    a0 = _a0(a0)
    return scalar(np.where(np.isinf(a0), 0.0, _functions()["gain_error"](cs, cf, cp, np.where(np.isinf(a0), 1.0, a0))))


# decision, and the input range that gives it
DECISIONS = ((-1, -1.0, -0.25), (0, -0.25, 0.25), (1, 0.25, 1.0))


def _bits(bits_after):
    if isinstance(bits_after, bool) or not isinstance(bits_after, (int, np.integer)):
        raise ModelError(f"bits_after must be a whole number, got {bits_after!r}")
    if not 1 <= bits_after <= BITS_MOST:
        raise ModelError(f"bits_after must be from 1 to {BITS_MOST}, got {bits_after}")
    return int(bits_after)


def _stages(stages_before, bits):
    # the stage placed first may still have BITS_MOST bits after it, so the converter may have BITS_MOST + 1 bits
    if isinstance(stages_before, bool) or not isinstance(stages_before, (int, np.integer)):
        raise ModelError(f"stages_before must be a whole number, got {stages_before!r}")
    if not 0 <= stages_before <= BITS_MOST - bits:
        raise ModelError(f"stages_before must be from 0 to {BITS_MOST - bits} with bits_after = {bits} "
                         f"(stages_before + bits_after at most {BITS_MOST}), got {stages_before}")
    return int(stages_before)


def _intervals(bits, slope, step):
    levels = 2**bits
    edges = -1.0 + 2.0 * np.arange(1, levels) / levels
    lower, upper, codes = [], [], []
    for decision, low, high in DECISIONS:
        # input levels at which the back end's code steps, for this decision
        steps = (edges + step * decision) / slope
        lower.append(np.maximum(np.concatenate(([-np.inf], steps)), low))
        upper.append(np.minimum(np.concatenate((steps, [np.inf])), high))
        codes.append((decision + 1) * levels // 2 + np.arange(levels))
    return np.concatenate(lower), np.concatenate(upper), np.concatenate(codes)


def _placed(intervals, bits, stages_before):
    lower, upper, codes = intervals
    for count in range(stages_before):
        half = 2 ** (bits + count)
        parts = []
        for decision, low, high in DECISIONS:
            start = np.maximum((lower + decision) / 2, low)
            end = np.minimum((upper + decision) / 2, high)
            kept = end > start
            parts.append((start[kept], end[kept], codes[kept] + (decision + 1) * half))
        lower, upper, codes = (np.concatenate(part) for part in zip(*parts))
    return lower, upper, codes


def code_widths(bits_after, slope, step, *, stages_before=0):
    """Width of each output code, in units of Vref, over an input ramp from −1 to +1.

    The stage decides D at ±1/4 and passes slope·vin − step·D to an ideal back end of BITS_AFTER bits over
    ±1; the output code is (D + 1)·2^(BITS_AFTER − 1) plus the back end's code. Each of the STAGES_BEFORE ideal
    stages ahead of it decides D at ±1/4, passes 2·vin − D and adds (D + 1)·2^(n − 1) to the code, n being the
    bits behind it. stages_before + bits_after may be at most BITS_MOST, and one more raises a ModelError."""
    bits = _bits(bits_after)
    stages = _stages(stages_before, bits)
    slope = float(positive("slope", slope))
    step = float(number("step", step))
    lower, upper, codes = _placed(_intervals(bits, slope, step), bits, stages)
    # keep the intervals in decision order, because bincount then sums each code in the same order as a running
    # sum over the decisions and the first-stage figures depend on that rounding
    width = np.clip(upper - lower, 0.0, None)
    return np.bincount(codes, weights=width, minlength=2 ** (bits + 1 + stages))


def inl_profile(widths):
    """INL in LSB at the upper edge of each inner code, end-point line through the inner codes."""
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 1 or widths.size < 4:
        raise ModelError("a code-width list needs at least four codes")
    inner = widths[1:-1]
    mean = inner.mean()
    if not mean > 0:
        raise ModelError("the inner codes have no width")
    return np.cumsum(inner / mean - 1.0)


def _inl_of(bits_after, slope, step, stages_before=0):
    widths = code_widths(bits_after, slope, step, stages_before=stages_before)
    return float(np.max(np.abs(inl_profile(widths))))


def inl_lsb(a0, bits_after, cs=1.0, cf=1.0, cp=0.0, *, stages_before=0):
    """Largest |INL| in LSB of the stage and an ideal back end of BITS_AFTER bits, behind STAGES_BEFORE ideal
    stages (stages_before + bits_after + 1 bits in all)."""
    bits = _bits(bits_after)
    stages = _stages(stages_before, bits)
    cs, cf, cp = _capacitors(cs, cf, cp)
    a0 = _a0(a0)
    if cs.ndim or cf.ndim or cp.ndim:
        raise ModelError("cs, cf and cp must be single values")
    error = np.atleast_1d(gain_error(a0, cs, cf, cp))
    ratio = float(cs / cf)
    # with the ideal DAC step of cs/cf, both scaled by the gain error
    found = [_inl_of(bits, (1 + ratio) * (1 - value), ratio * (1 - value), stages) for value in error]
    return scalar(np.reshape(found, np.shape(a0)))


def least_gain(inl_bound_lsb, bits_after, cs=1.0, cf=1.0, cp=0.0, *, stages_before=0):
    """Least DC gain A0 (a ratio) at which the INL stays within INL_BOUND_LSB."""
    bound = float(positive("inl_bound_lsb", inl_bound_lsb))
    bits = _bits(bits_after)
    stages = _stages(stages_before, bits)
    cs, cf, cp = _capacitors(cs, cf, cp)
    ratio = float(cs / cf)
    beta = float(cf / (cs + cf + cp))

    def inl_at(error):
        return _inl_of(bits, (1 + ratio) * (1 - error), ratio * (1 - error), stages)

    # the INL grows with the gain error
    error = largest_within(inl_at, bound, 0.5, "the gain error")
    return (1 - error) / (beta * error)


def decibels(ratio):
    return scalar(20 * np.log10(positive("gain", ratio)))
