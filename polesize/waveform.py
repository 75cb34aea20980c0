"""Settling time and overshoot of a sampled transient waveform."""

import math
import re
from pathlib import Path

import numpy as np

from . import raw
from .spice import NUMBER


class WaveformError(ValueError):
    """A waveform or limit that cannot give a settling figure."""


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise WaveformError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise WaveformError(f"{name} holds NaN or inf")
    return array


def _scalar(name, value):
    if isinstance(value, (bool, np.bool_)):
        raise WaveformError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise WaveformError(f"{name} must be finite, not {number}")
    return number


def _samples(time, signal):
    time = _array("time", time)
    signal = _array("signal", signal)
    if len(time) != len(signal):
        raise WaveformError(f"time has {len(time)} samples but signal has {len(signal)}")
    if len(time) < 2:
        raise WaveformError(f"time and signal need at least two samples, not {len(time)}")
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise WaveformError(f"time is not strictly increasing at sample {index + 1} ({time[index + 1]:g} s)")
    return time, signal


def _after(time, signal, start, final):
    """The waveform from START on, led by its value at START, and the final value."""
    time, signal = _samples(time, signal)
    start = _scalar("start", start)
    if not time[0] <= start <= time[-1]:
        raise WaveformError(f"start {start:g} s lies outside the time span {time[0]:g} s to {time[-1]:g} s")
    final = signal[-1] if final is None else _scalar("final", final)

    later = time > start
    head = np.interp(start, time, signal)
    return np.concatenate(([start], time[later])), np.concatenate(([head], signal[later])), final


def settling_time(time, signal, start, band, final=None):
    """Seconds from START to the last instant at which |signal - final| exceeds BAND.

    The crossing is interpolated linearly between samples, and FINAL defaults to the last sample. Times are in s,
    and SIGNAL, BAND and FINAL share one unit (V)."""
    band = _scalar("band", band)
    if band <= 0:
        raise WaveformError(f"band must be positive, not {band:g}")
    time, signal, final = _after(time, signal, start, final)

    error = signal - final
    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise WaveformError(f"signal is {abs(error[-1]):g} from final at the last sample ({time[-1]:g} s), "
                            f"outside the band of {band:g}, so it has not settled")

    # the next sample is inside, so the edge on the side of the excursion is crossed in between
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - time[0])


def overshoot(time, signal, start, final=None, sense=+1):
    """The greatest excursion of SIGNAL beyond FINAL after START, in the direction of the step, never negative.

    SENSE is +1 for a rising step and -1 for a falling one. The result is in the unit of SIGNAL (V)."""
    if isinstance(sense, (bool, np.bool_)) or sense not in (1, -1):
        raise WaveformError(f"sense must be +1 or -1, not {sense!r}")
    time, signal, final = _after(time, signal, start, final)
    return float(max(0.0, np.max(sense * (signal - final))))


def last_rise(time, signal, level):
    """Time (s) of the last crossing of LEVEL from below, interpolated linearly between samples.

    A sample exactly at LEVEL counts as above it, so a signal that touches LEVEL and turns back still rises."""
    time, signal = _samples(time, signal)
    level = _scalar("level", level)

    below = signal < level
    rises = np.flatnonzero(below[:-1] & ~below[1:])
    if len(rises) == 0:
        raise WaveformError(f"signal never rises through {level:g}")
    last = rises[-1]
    fraction = (level - signal[last]) / (signal[last + 1] - signal[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def logged_value(path, name):
    """The number on the 'NAME = number' lines of a log, which must all give the same value.

    Text after the number is ignored, as in ngspice's 'x = 1e-3 at= 2e-9'."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such log") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    found = []
    for rest in re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text):
        words = rest.split()
        if not words or not re.fullmatch(NUMBER, words[0]) or not math.isfinite(float(words[0])):
            raise WaveformError(f"{path}: '{name} ={rest.rstrip()}' does not give a finite number")
        found.append(float(words[0]))
    if not found:
        raise WaveformError(f"{path}: no '{name} = number' line")
    if len(set(found)) > 1:
        values = ", ".join(f"{value:.10g}" for value in found)
        raise WaveformError(f"{path}: {name} is printed with different values ({values})")
    return found[0]


def transient(path, *names):
    """Time (s) and the named vectors of the transient plot in an ngspice binary raw file."""
    for plot in raw.read(path):
        if "time" not in plot.data:
            continue
        try:
            return plot.data["time"].real.copy(), *(plot[name].copy() for name in names)
        except KeyError as error:
            raise WaveformError(f"{path}: {error.args[0]}") from None
    raise WaveformError(f"{path}: no transient plot")


def differential(path, plus="outp", minus="outn"):
    """Time (s) and v(PLUS) - v(MINUS) (V) of the transient plot in an ngspice binary raw file."""
    time, positive, negative = transient(path, f"v({plus})", f"v({minus})")
    return time, positive - negative
