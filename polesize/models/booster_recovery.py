"""Keep-alive current of an NMOS booster, the booster output's excursion during slewing, and its recovery time.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 4.6. While the main amplifier
slews, the input device on one side is off. The cascode source of that side is then fed by the cascode and by the
booster's level shifter, and drained only by the keep-alive sink. With the sink above the shifter's current the
cascode keeps conducting, the booster loop stays closed and its output moves only by the swing that takes the
cascode to the reduced current. Otherwise the loop opens and the output rails toward its limit.

The output then slews back at the booster's output current into c_g and settles with the loop's time constant
1/ω4 once the small-signal current c_g·ω4·e falls below the output current. The PMOS boosters see no such
excursion, because their cascode source is fed by the load device, which stays on.
"""

import functools
from dataclasses import dataclass

import numpy as np
import sympy as sp

from .common import ModelError, check_unit, number, numeric, positive, scalar

UNITS = {"keep_alive": "A", "sense": "A", "cascode": "A", "settled": "V", "limit": "V", "swing": "V",
         "current": "A", "c_g": "F", "omega4": "rad/s", "rate": "V/s", "error": "V", "start": "V",
         "excursion": "V", "band": "V", "delay": "s", "time": "s"}
SIGNED = ("cascode", "settled", "limit")


@dataclass(frozen=True)
class Derivation:
    cascode_current: sp.Expr
    excursion: sp.Expr
    slew_rate: sp.Expr
    linear_start: sp.Expr
    linear_time: sp.Expr
    recovery_time: sp.Expr


def _symbols():
    return {name: sp.Symbol(name) if name in SIGNED else sp.Symbol(name, positive=True) for name in UNITS}


@functools.cache
def derivation():
    x = _symbols()
    units = {symbol: UNITS[name] for name, symbol in x.items()}
    keep_alive, sense, cascode = x["keep_alive"], x["sense"], x["cascode"]
    settled, limit, swing = x["settled"], x["limit"], x["swing"]

    # cascode source with the input device off, in steady state
    cascode_current = sp.solve(sp.Eq(cascode + sense, keep_alive), cascode)[0]
    check_unit("cascode current", cascode_current, units, "A")

    # the loop holds while that current is positive
    rail = sp.Abs(settled - limit)
    excursion = sp.Piecewise((sp.Min(swing, rail), keep_alive > sense), (rail, True))
    check_unit("excursion", excursion, units, "V")

    # slewing, the whole output current into the gate node
    current, c_g, omega4, rate = x["current"], x["c_g"], x["omega4"], x["rate"]
    slew_rate = sp.solve(sp.Eq(c_g * rate, current), rate)[0]
    check_unit("slew rate", slew_rate, units, "V/s")

    # linear region, first-order return of the error at ω4
    time, start, band, error = x["time"], x["start"], x["band"], x["error"]
    decay = sp.Function("decay")
    settling = sp.dsolve(sp.Eq(decay(time).diff(time), -omega4 * decay(time)), decay(time), ics={decay(0): start})
    solved = sp.solve(sp.Eq(settling.rhs, band), time)[0]
    linear_time = sp.log(start / band) / omega4
    if sp.simplify(sp.expand_log(linear_time, force=True) - solved) != 0:
        raise ArithmeticError("the linear return time does not solve the first-order decay")
    check_unit("linear time", linear_time, units, "s")

    # linear once the current the loop asks for, c_g·ω4·e, is within the output current
    linear_start = sp.solve(sp.Eq(c_g * omega4 * error, current), error)[0]
    check_unit("start of the linear region", linear_start, units, "V")

    excursion_symbol, delay = x["excursion"], x["delay"]
    recovery = delay + sp.Piecewise(
        (0, excursion_symbol <= band),
        ((excursion_symbol - band) / slew_rate, linear_start <= band),
        (linear_time.subs(start, excursion_symbol), excursion_symbol <= linear_start),
        ((excursion_symbol - linear_start) / slew_rate + linear_time.subs(start, linear_start), True))
    check_unit("recovery time", recovery, units, "s")
    return Derivation(cascode_current, excursion, slew_rate, linear_start, linear_time, recovery)


@functools.cache
def _functions():
    made = derivation()
    x = _symbols()
    return {
        "cascode_current": numeric((x["keep_alive"], x["sense"]), made.cascode_current),
        "excursion": numeric((x["settled"], x["limit"], x["swing"], x["keep_alive"], x["sense"]), made.excursion),
        "slew_rate": numeric((x["current"], x["c_g"]), made.slew_rate),
        "linear_start": numeric((x["current"], x["c_g"], x["omega4"]), made.linear_start),
        "recovery_time": numeric((x["excursion"], x["current"], x["c_g"], x["omega4"], x["band"], x["delay"]),
                                 made.recovery_time),
    }


def _at_least_zero(name, value):
    return number(name, value, low=0.0, low_open=False)


def cascode_current(keep_alive, sense):
    """Current (A) left in the NMOS cascode while its input device is off, for a keep-alive sink KEEP_ALIVE and
    the level shifter's current SENSE into the cascode source. Negative means the booster output rails."""
    return scalar(_functions()["cascode_current"](_at_least_zero("keep_alive", keep_alive), positive("sense", sense)))


def keep_alive_holds(keep_alive, sense):
    """True when the keep-alive sink keeps the cascode conducting at every point given."""
    return bool(np.all(np.asarray(cascode_current(keep_alive, sense)) > 0.0))


def keep_alive_needed(sense):
    """The greatest of the shifter currents SENSE (A), one per corner. The keep-alive sink must exceed it."""
    return float(np.max(positive("sense", sense)))


def excursion(settled, limit, swing, keep_alive, sense):
    """Largest move (V) of an NMOS booster output from its SETTLED level while its input device is off.

    LIMIT is the level the output rails toward when the loop opens (near its pair's tail node). SWING is the move
    that takes the cascode from its settled current to the current keep_alive − sense at an unchanged source
    level, which the caller reads off the cascode's I–V curve. The result never exceeds the distance to LIMIT."""
    values = np.broadcast_arrays(number("settled", settled), number("limit", limit), positive("swing", swing),
                                 _at_least_zero("keep_alive", keep_alive), positive("sense", sense))
    return scalar(_functions()["excursion"](*values))


def slew_rate(current, c_g):
    """Slew rate (V/s) of the booster output, its output CURRENT (A) into C_G (F)."""
    return scalar(_functions()["slew_rate"](positive("current", current), positive("c_g", c_g)))


def linear_start(current, c_g, omega4):
    """Error (V) of the booster output below which its loop is linear, CURRENT/(C_G·OMEGA4)."""
    values = (positive("current", current), positive("c_g", c_g), positive("omega4", omega4))
    return scalar(_functions()["linear_start"](*values))


def recovery_time(excursion, current, c_g, omega4, band=5e-3, delay=0.0):
    """Time (s) for the booster output to return within BAND (V) of its settled level from an EXCURSION (V).

    CURRENT is the booster's output current (A), C_G its output capacitance (F) and OMEGA4 its loop's unity-gain
    frequency (rad/s). DELAY is the time before the return starts, the input device's off time, for a figure
    read from the φ2 edge as booster_recovery_ns is."""
    values = np.broadcast_arrays(_at_least_zero("excursion", excursion), positive("current", current),
                                 positive("c_g", c_g), positive("omega4", omega4), positive("band", band),
                                 _at_least_zero("delay", delay))

    # numpy.select evaluates every branch, and the log of a zero excursion is never picked
    with np.errstate(divide="ignore"):
        return scalar(_functions()["recovery_time"](*values))
