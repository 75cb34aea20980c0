import math
from pathlib import Path

import numpy as np
import pytest

from polesize import spice, waveform
from polesize.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
MV = 1e-3
NS = 1e-9

# 1 - exp(-(t - t0)/tau) sampled every 50 ps over 20 ns
STEP = 50e-12
TAU = 1 * NS
T0 = 1 * NS


def exponential(sign=+1):
    time = np.arange(401) * STEP
    signal = np.where(time >= T0, 1 - np.exp(-(time - T0) / TAU), 0.0)
    return time, sign * signal


def ns(*values):
    return np.array(values) * NS


# hand calculation

def test_exponential_by_hand():
    # |s - 1| = exp(-(t - t0)/tau) reaches 1 mV at t - t0 = tau * ln(1000) = 1 ns * 6.907755 = 6.907755 ns
    # the chord of a convex exponential lies above it, so the interpolated crossing is late, by at most
    # h^2 / (8 tau) = (0.05 ns)^2 / (8 * 1 ns) = 0.3125 ps
    time, signal = exponential()
    late = waveform.settling_time(time, signal, T0, 1 * MV, final=1.0) - 6.907755 * NS
    assert 0 <= late <= 0.3125e-12


def test_falling_exponential_by_hand():
    time, signal = exponential(sign=-1)
    late = waveform.settling_time(time, signal, T0, 1 * MV, final=-1.0) - 6.907755 * NS
    assert 0 <= late <= 0.3125e-12


def test_final_defaults_to_the_last_sample():
    # the last sample is 1 - exp(-19) = 1 - 5.6e-9, which moves the crossing by far less than the 0.3125 ps bound
    time, signal = exponential()
    assert waveform.settling_time(time, signal, T0, 1 * MV) == pytest.approx(6.907755 * NS, abs=0.3125e-12)


# band limits

def test_last_sample_just_outside_the_band_is_not_settled():
    with pytest.raises(WaveformError, match="has not settled"):
        waveform.settling_time(ns(0, 1, 2, 3), [0, 5 * MV, 2 * MV, 1.0001 * MV], 0, 1 * MV, final=0.0)


def test_last_sample_just_inside_the_band():
    # from 2 mV at 2 ns to 0.9999 mV at 3 ns, 1 mV is crossed at 2 ns + 1/1.0001 ns = 2.9999 ns
    settled = waveform.settling_time(ns(0, 1, 2, 3), [0, 5 * MV, 2 * MV, 0.9999 * MV], 0, 1 * MV, final=0.0)
    assert settled == pytest.approx(2.9999 * NS, rel=1e-6)


def test_inside_the_band_after_start_gives_zero():
    time = ns(0, 1, 2, 3)
    assert waveform.settling_time(time, [5 * MV, 0.9999 * MV, -0.5 * MV, 0], 1 * NS, 1 * MV) == 0.0
    assert waveform.settling_time(time, [5 * MV, 1.0001 * MV, -0.5 * MV, 0], 1 * NS, 1 * MV) > 0.0


def test_crossing_between_samples_before_and_after_start():
    # the signal falls from 3 mV at 0 to 0 at 2 ns, so it is at 1.5 mV at the 1 ns start and leaves 1 mV at 4/3 ns
    settled = waveform.settling_time(ns(0, 2, 3), [3 * MV, 0, 0], 1 * NS, 1 * MV)
    assert settled == pytest.approx(NS / 3, rel=1e-9)


def test_later_exit_counts_after_reentry():
    # out at 0, in at 1 and 2 ns, out again at 3 ns (-3 mV), in at 4 ns (-0.2 mV)
    # the -1 mV edge is crossed at 3 ns + (3 - 1)/(3 - 0.2) ns = 3.714286 ns
    time = ns(0, 1, 2, 3, 4, 5)
    signal = np.array([5, 0.5, 0.5, -3, -0.2, 0]) * MV
    assert waveform.settling_time(time, signal, 0, 1 * MV) == pytest.approx(3.714286 * NS, rel=1e-6)


# overshoot

@pytest.mark.parametrize("signal", [[0, 1.3, 0.9, 1.1, 1.0, 1.0], [0, 1.1, 0.9, 1.3, 1.0, 1.0]])
def test_overshoot_takes_the_greater_peak_in_either_order(signal):
    assert waveform.overshoot(ns(0, 1, 2, 3, 4, 5), signal, 0) == pytest.approx(0.3)


def test_overshoot_ignores_a_peak_before_start():
    assert waveform.overshoot(ns(0, 1, 2, 3, 4), [1.5, 1.0, 1.1, 1.0, 1.0], 1 * NS) == pytest.approx(0.1)


def test_overshoot_without_a_peak_is_zero():
    assert waveform.overshoot(ns(0, 1, 2, 3), [0, 0.5, 0.9, 1.0], 0) == 0.0
    assert waveform.overshoot(ns(0, 1, 2), [0, 0.5, 0.9], 0, final=1.0) == 0.0


def test_falling_step():
    # below final by 0.2 V at 1 ns, then 0.05 V above at 2 ns, so the -0.1 V edge is crossed at 1.4 ns
    time = ns(0, 1, 2, 3, 4)
    signal = [0, -1.2, -0.95, -1.0, -1.0]
    assert waveform.overshoot(time, signal, 0, sense=-1) == pytest.approx(0.2)
    assert waveform.overshoot(time, signal, 0, sense=+1) == pytest.approx(1.0)
    assert waveform.settling_time(time, signal, 0, 0.1) == pytest.approx(1.4 * NS)


# bad inputs

GOOD = dict(time=ns(0, 1, 2, 3), signal=[0, 2 * MV, 0.5 * MV, 0], start=0, band=1 * MV)


@pytest.mark.parametrize("change, message", [
    (dict(signal=[0, 2 * MV, 0]), "time has 4 samples but signal has 3"),
    (dict(time=ns(0), signal=[0]), "at least two samples"),
    (dict(time=[], signal=[]), "at least two samples"),
    (dict(time=ns(0, 1, 1, 3)), "time is not strictly increasing at sample 2"),
    (dict(time=ns(0, 2, 1, 3)), "time is not strictly increasing at sample 2"),
    (dict(time=ns(0, 1, math.nan, 3)), "time holds NaN or inf"),
    (dict(signal=[0, math.nan, 0, 0]), "signal holds NaN or inf"),
    (dict(signal=[0, math.inf, 0, 0]), "signal holds NaN or inf"),
    (dict(signal="ramp"), "signal is not an array of numbers"),
    (dict(signal=[[0, 1], [2, 3]]), "signal must be one-dimensional"),
    (dict(start=-1e-15), "start .* outside the time span"),
    (dict(start=3 * NS + 1e-15), "start .* outside the time span"),
    (dict(start=math.nan), "start must be finite"),
    (dict(start="1n"), "start must be a number"),
    (dict(band=0), "band must be positive"),
    (dict(band=-1 * MV), "band must be positive"),
    (dict(band=math.nan), "band must be finite"),
    (dict(final=math.inf), "final must be finite"),
    (dict(final=0.5), "has not settled"),
])
def test_bad_input_fails(change, message):
    with pytest.raises(WaveformError, match=message):
        waveform.settling_time(**(GOOD | change))


def test_start_at_either_end_of_the_span():
    assert waveform.settling_time(**(GOOD | dict(start=0))) > 0
    assert waveform.settling_time(**(GOOD | dict(start=3 * NS))) == 0.0


@pytest.mark.parametrize("sense", [0, 2, "up", True])
def test_overshoot_sense_other_than_one_fails(sense):
    with pytest.raises(WaveformError, match="sense must be"):
        waveform.overshoot(GOOD["time"], GOOD["signal"], 0, sense=sense)


def test_overshoot_checks_its_waveform():
    with pytest.raises(WaveformError, match="signal holds NaN"):
        waveform.overshoot(GOOD["time"], [0, math.nan, 0, 0], 0)


# raw files

def write_raw(path, names, rows):
    header = ["Title: waveform test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_differential_reads_both_outputs(tmp_path):
    write_raw(tmp_path / "step.raw", ["time", "v(outp)", "v(outn)"], [[0, 1.0, 0.5], [1e-9, 1.2, 0.2]])
    time, vdiff = waveform.differential(tmp_path / "step.raw")
    assert time.tolist() == [0, 1e-9] and vdiff.tolist() == pytest.approx([0.5, 1.0])


def test_differential_without_outn_fails(tmp_path):
    write_raw(tmp_path / "step.raw", ["time", "v(outp)"], [[0, 1.0], [1e-9, 1.2]])
    with pytest.raises(WaveformError, match="no vector v\\(outn\\)"):
        waveform.differential(tmp_path / "step.raw")


# second computation of the step deck's .meas figures

def test_settling_and_overshoot_agree_with_ngspice(tmp_path):
    text = (ROOT / "doc/layout/step.spice").read_text()
    output = spice.run(spice.deck(text, "tt", 27, [ROOT / "netlist/telescopic_ota.spice"]), tmp_path)
    measured = spice.values(output)

    time, vdiff = waveform.differential(tmp_path / "step.raw")
    settled = waveform.settling_time(time, vdiff, 1 * NS, 1 * MV)
    peak = waveform.overshoot(time, vdiff, 1 * NS)
    assert settled / NS == pytest.approx(measured["settle_ns"], abs=0.1)
    assert peak / MV == pytest.approx(measured["overshoot_mv"], abs=1.0)


# clock edges and logged figures

def test_last_rise_interpolates_between_samples():
    # from 0.3 V at 2 ns to 1.8 V at 3 ns, 0.9 V is crossed 0.6/1.5 of the way, at 2.4 ns
    assert waveform.last_rise(ns(0, 1, 2, 3), [0, 1.8, 0.3, 1.8], 0.9) == pytest.approx(2.4 * NS)


def test_last_rise_counts_a_sample_at_the_level_as_above():
    assert waveform.last_rise(ns(0, 1, 2, 3), [0, 0.9, 0.5, 0.5], 0.9) == pytest.approx(1 * NS)
    with pytest.raises(WaveformError, match="never rises through 0.9"):
        waveform.last_rise(ns(0, 1, 2), [0.9, 1.8, 0], 0.9)


def test_logged_value_accepts_repeats_and_trailing_text(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("let settle_ns = 3\nsettle_ns = 1.5e+01 at= 2e-9\n  SETTLE_NS =  15\nsettle_ns_max = 4\n")
    assert waveform.logged_value(log, "settle_ns") == 15.0
