"""Settling time and overshoot of a sampled transient waveform."""

import math

import numpy as np

from . import raw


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


def _after(time, signal, start, final):
    """The waveform from START on, led by its value at START, and the final value."""
    time = _array("time", time)
    signal = _array("signal", signal)
    if len(time) != len(signal):
        raise WaveformError(f"time has {len(time)} samples but signal has {len(signal)}")
    if len(time) < 2:
        raise WaveformError(f"time and signal need at least two samples, not {len(time)}")
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise WaveformError(f"time is not strictly increasing at sample {index + 1} ({time[index + 1]:g} s)")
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


def differential(path, plus="outp", minus="outn"):
    """Time (s) and v(PLUS) - v(MINUS) (V) of the transient plot in an ngspice binary raw file."""
    for plot in raw.read(path):
        if "time" not in plot.data:
            continue
        try:
            return plot.data["time"].real.copy(), plot[f"v({plus})"] - plot[f"v({minus})"]
        except KeyError as error:
            raise WaveformError(f"{path}: {error.args[0]}") from None
    raise WaveformError(f"{path}: no transient plot")
