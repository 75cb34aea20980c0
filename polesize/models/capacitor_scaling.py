"""Sampling capacitance of the following stages and the power of the chain against the scaling factor.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 3.4.2. Each stage's
sampling capacitance (Cs + Cf per side) is the previous one divided by the scaling factor s. At a fixed settling
time constant τ a stage needs gm = C_Leff/(β·τ), where its load is the next stage's sampling capacitance, so
gm·τ = C_k·(G/s + 1 − 1/G) for a stage gain G with no OTA input capacitance (the bracket of equation 3.24 with
G = 2^n and s = 2^(n·x)). The power figure adds the stages' gm at equal input-referred kT/C noise: the first
stage's capacitance grows with the noise of the later stages, each referred back through the gain G per stage.
"""

import functools
from dataclasses import dataclass

import numpy as np
import sympy as sp

from .common import ModelError, check_unit, number, numeric, positive, scalar


@dataclass(frozen=True)
class Derivation:
    gm_tau: sp.Expr
    bracket: sp.Expr


@functools.cache
def derivation():
    c_stage, scaling, gain, c_input = sp.symbols("c_stage scaling gain c_input", positive=True)
    units = {c_stage: "F", scaling: "1", gain: "1", c_input: "F"}

    # the stage's own feedback network and the next stage's sampling capacitance as its load
    c_f = c_stage / gain
    c_s = c_stage - c_f
    beta = c_f / (c_s + c_f + c_input)
    load = c_stage / scaling + c_f * (c_s + c_input) / (c_s + c_f + c_input)
    gm_tau = sp.simplify(load / beta)
    check_unit("gm times tau", gm_tau, units, "F")
    bracket = sp.simplify(gm_tau.subs(c_input, 0) / c_stage)
    check_unit("power bracket", bracket, units, "1")
    if sp.simplify(bracket - (gain / scaling + 1 - 1 / gain)) != 0:
        raise ArithmeticError("the power bracket is not G/s + 1 - 1/G")
    return Derivation(gm_tau, bracket)


@functools.cache
def _functions():
    c_stage, scaling, gain, c_input = sp.symbols("c_stage scaling gain c_input", positive=True)
    made = derivation()
    return {"gm_tau": numeric((c_stage, scaling, gain, c_input), made.gm_tau),
            "bracket": numeric((scaling, gain), made.bracket)}


def _stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, (int, np.integer)) or stages < 1:
        raise ModelError(f"stages must be a whole number of at least 1, got {stages!r}")
    return int(stages)


def stage_capacitors(first_f, scaling, stages, floor_f=0.0):
    """Sampling capacitance per side of STAGES stages, the first FIRST_F, each the previous divided by SCALING,
    none below FLOOR_F."""
    first = float(positive("first_f", first_f))
    scaling = float(number("scaling", scaling, low=1.0, low_open=False))
    count = _stages(stages)
    floor = float(number("floor_f", floor_f, low=0.0, low_open=False))
    return np.maximum(first / scaling ** np.arange(count), floor)


def transconductance(c_stage_f, scaling, tau_s, gain=2.0, c_input_f=0.0):
    """gm (S) that a stage of sampling capacitance C_STAGE_F needs for a closed-loop time constant TAU_S."""
    c_stage = positive("c_stage_f", c_stage_f)
    scaling = number("scaling", scaling, low=1.0, low_open=False)
    tau = positive("tau_s", tau_s)
    gain = number("gain", gain, low=1.0)
    c_input = number("c_input_f", c_input_f, low=0.0, low_open=False)
    return scalar(_functions()["gm_tau"](c_stage, scaling, gain, c_input) / tau)


def power_figure(scaling, stages, gain=2.0):
    """Sum of the stages' gm at equal input-referred kT/C noise, relative to a chain of equal stages.

    A figure of 1 means the power of a chain without scaling; a lower figure is less power."""
    scaling = number("scaling", scaling, low=1.0, low_open=False)
    count = _stages(stages)
    gain = float(number("gain", gain, low=1.0))

    def chain(factor):
        index = np.arange(count)
        # noise of stage k referred to the input, and the capacitance it leaves per unit of the first stage's
        noise = np.sum((factor[..., None] / gain**2) ** index, axis=-1)
        capacitance = np.sum(factor[..., None] ** (-index.astype(float)), axis=-1)
        return _functions()["bracket"](factor, gain) * noise * capacitance

    result = chain(np.atleast_1d(scaling)) / chain(np.ones(1))
    return scalar(result.reshape(np.shape(scaling)))


def best_scaling(stages, gain=2.0):
    """Scaling factor of least power figure, searched between 1 and gain squared."""
    count = _stages(stages)
    gain = float(number("gain", gain, low=1.0))
    low, high = 1.0, gain**2
    # golden-section search; the figure has one minimum between no scaling and gain squared
    ratio = (np.sqrt(5.0) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(200):
        if power_figure(left, count, gain) <= power_figure(right, count, gain):
            high, right = right, left
            left = high - ratio * (high - low)
        else:
            low, left = left, right
            right = low + ratio * (high - low)
        if high - low <= 1e-10:
            break
    return 0.5 * (low + high)
