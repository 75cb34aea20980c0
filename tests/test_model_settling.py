import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from polesize import raw
from polesize.models import settling
from polesize.models.common import ModelError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "doc/models/settling_tanh.spice"
PARAMETERS = ".param itail=0.55m gmid=14.5"

# the plan's first estimate
BETA = 0.45
LOAD = 1.3e-12
GM_ID = 14.5
TAIL = 0.55e-3
TOLERANCE = 1e-3

# the bench's capacitor network, per side
CS, CF, CIN, COUT = 1e-12, 1e-12, 0.2e-12, 0.75e-12
VREF, HOLD = 0.5, -0.5


def plan_point():
    return settling.tail_slew_rate(TAIL, LOAD), settling.time_constant(TAIL, BETA, LOAD, GM_ID)


# hand calculations

def test_slew_rate_and_time_constant_by_hand():
    # SR = 0.55 mA / 1.3 pF = 4.2308e8 V/s
    # gm = 14.5 * 0.275 mA = 3.9875 mS, tau = 1.3 pF / (0.45 * 3.9875 mS) = 1.3e-12 / 1.794375e-3 = 0.72449 ns
    slew, tau = plan_point()
    assert slew == pytest.approx(4.2308e8, rel=1e-4)
    assert tau == pytest.approx(0.72449e-9, rel=1e-4)


def test_time_by_hand():
    # SR·tau = 4.2308e8 * 0.72449e-9 = 0.30651 V, between the 1 mV tolerance and the 1 V step, so both segments
    # slewing to 0.30651 V: 1 / 4.2308e8 - 0.72449 ns = 2.36363 - 0.72449 = 1.63914 ns
    # linear from 0.30651 V to 1 mV: 0.72449 ns * ln(306.51) = 0.72449 * 5.72526 = 4.14790 ns
    # 1.63914 + 4.14790 = 5.78704 ns
    slew, tau = plan_point()
    assert settling.time(1.0, slew, tau, TOLERANCE) == pytest.approx(5.78704e-9, rel=1e-4)
    assert settling.time_at_tail_current(TAIL, 1.0, BETA, LOAD, GM_ID, TOLERANCE) == pytest.approx(5.78704e-9,
                                                                                                   rel=1e-4)


def test_printed_form_by_hand():
    # middle segment of 3.11 as printed: tol = SR·tau * exp(-(x/(SR·tau) - 1) * t/tau)
    # t = tau * ln(306.51) / (1/0.30651 - 1) = 4.14790 ns / 2.26253 = 1.83331 ns
    slew, tau = plan_point()
    assert settling.printed_time(1.0, slew, tau, TOLERANCE) == pytest.approx(1.83331e-9, rel=1e-4)


def test_printed_sizing_by_hand():
    # time·current is constant in both forms: printed 1.83331 ns * 0.55 mA / 6.5 ns = 0.155126 mA
    # derived time there: 5.78704 ns * 0.55 / 0.155126 = 20.5182 ns, and at 156 uA 5.78704 * 0.55 / 0.156 = 20.4031 ns
    current = settling.printed_least_tail_current(6.5e-9, 1.0, BETA, LOAD, GM_ID, TOLERANCE)
    assert current == pytest.approx(0.155126e-3, rel=1e-4)
    assert settling.time_at_tail_current(current, 1.0, BETA, LOAD, GM_ID, TOLERANCE) == pytest.approx(20.5182e-9,
                                                                                                      rel=1e-4)
    assert settling.time_at_tail_current(156e-6, 1.0, BETA, LOAD, GM_ID, TOLERANCE) == pytest.approx(20.4031e-9,
                                                                                                     rel=1e-4)


def test_least_tail_current_by_hand_and_round_trip():
    # 0.55 mA * 5.78704 ns / 6.5 ns = 0.489673 mA
    current = settling.least_tail_current(6.5e-9, 1.0, BETA, LOAD, GM_ID, TOLERANCE)
    assert current == pytest.approx(0.489673e-3, rel=1e-4)
    assert settling.time_at_tail_current(current, 1.0, BETA, LOAD, GM_ID, TOLERANCE) == pytest.approx(6.5e-9, rel=1e-9)


@pytest.mark.parametrize("step, tolerance", [(0.2, 1e-3), (1.0, 0.5), (1.0, 1e-3)], ids=["linear", "slewing", "both"])
def test_least_tail_current_round_trip_in_every_segment(step, tolerance):
    current = settling.least_tail_current(4e-9, step, BETA, LOAD, GM_ID, tolerance)
    assert settling.time_at_tail_current(current, step, BETA, LOAD, GM_ID, tolerance) == pytest.approx(4e-9, rel=1e-9)
    # just below that current the target is missed
    assert settling.time_at_tail_current(current * 0.999, step, BETA, LOAD, GM_ID, tolerance) > 4e-9


def test_least_tail_current_of_a_step_within_tolerance_is_zero():
    assert settling.least_tail_current(4e-9, 1e-3, BETA, LOAD, GM_ID, 1e-3) == 0.0


def test_feedback_factor_and_load_by_hand():
    # beta = 1 / (1 + 1 + 0.2) = 0.454545, C_Leff = 0.75 + 1 * 1.2 / 2.2 = 1.295455 pF
    assert settling.feedback_factor(CS, CF, CIN) == pytest.approx(0.454545, rel=1e-5)
    assert settling.effective_load(CS, CF, CIN, COUT) == pytest.approx(1.295455e-12, rel=1e-5)


def test_feedback_factor_and_load_with_cs_and_cf_in_both_orders():
    # cs = 2, cf = 1: beta = 1/3.2 = 0.3125, C_Leff = 0.75 + 1 * 2.2 / 3.2 = 1.4375 pF
    # cs = 1, cf = 2: beta = 2/3.2 = 0.625, C_Leff = 0.75 + 2 * 1.2 / 3.2 = 1.5 pF
    assert settling.feedback_factor(2e-12, 1e-12, CIN) == pytest.approx(0.3125, rel=1e-9)
    assert settling.feedback_factor(1e-12, 2e-12, CIN) == pytest.approx(0.625, rel=1e-9)
    assert settling.effective_load(2e-12, 1e-12, CIN, COUT) == pytest.approx(1.4375e-12, rel=1e-9)
    assert settling.effective_load(1e-12, 2e-12, CIN, COUT) == pytest.approx(1.5e-12, rel=1e-9)


@pytest.mark.parametrize("decision, vin, expected", [(1, 0.5, 0.579), (0, 0.25, 0.772), (-1, 0.0, 0.965)])
def test_step_left_against_the_review_case(decision, vin, expected):
    left = settling.step_left(vin, decision, HOLD, VREF, CS, CF, CIN, COUT)
    assert abs(left - expected) <= 1e-3


def test_step_left_by_hand():
    # D = -1, Vin = 0: output node 1.75 vo - vx = -0.375, input node -vo + 2.2 vx = -0.5
    # vo = (-0.375 * 2.2 - 0.5) / (1.75 * 2.2 - 1) = -1.325 / 2.85 = -0.464912, left = 0.5 + 0.464912 = 0.964912
    assert settling.step_left(0.0, -1, HOLD, VREF, CS, CF, CIN, COUT) == pytest.approx(0.964912, rel=1e-5)


def test_residue_with_unequal_capacitors():
    # (1 + 2) * 0.1 - 2 * 1 * 0.5 = -0.7 and (1 + 0.5) * 0.1 - 0.5 * 0.5 = -0.1
    assert settling.residue(0.1, 1, VREF, 2e-12, 1e-12) == pytest.approx(-0.7, abs=1e-12)
    assert settling.residue(0.1, 1, VREF, 1e-12, 2e-12) == pytest.approx(-0.1, abs=1e-12)


# segment boundaries of the settling time

def test_time_at_the_linear_boundary():
    slew, tau = plan_point()
    corner = slew * tau
    below, above = corner * (1 - 1e-9), corner * (1 + 1e-9)
    linear = settling.time(below, slew, tau, TOLERANCE)
    both = settling.time(above, slew, tau, TOLERANCE)
    assert linear == pytest.approx(tau * math.log(below / TOLERANCE), rel=1e-12)
    assert both == pytest.approx(above / slew - tau + tau * math.log(corner / TOLERANCE), rel=1e-12)
    assert both == pytest.approx(linear, rel=1e-6)


def test_time_at_the_slewing_boundary():
    slew, tau = plan_point()
    corner = slew * tau
    below, above = corner * (1 - 1e-9), corner * (1 + 1e-9)
    slewing = settling.time(1.0, slew, tau, above)
    both = settling.time(1.0, slew, tau, below)
    assert slewing == pytest.approx((1.0 - above) / slew, rel=1e-12)
    assert both == pytest.approx(1.0 / slew - tau + tau * math.log(corner / below), rel=1e-12)
    assert both == pytest.approx(slewing, rel=1e-6)


def test_time_at_the_tolerance():
    slew, tau = plan_point()
    assert settling.time(TOLERANCE, slew, tau, TOLERANCE) == 0.0
    assert settling.time(0.0, slew, tau, TOLERANCE) == 0.0
    just_above = settling.time(TOLERANCE * (1 + 1e-6), slew, tau, TOLERANCE)
    assert 0.0 < just_above == pytest.approx(tau * 1e-6, rel=1e-3)


def test_time_takes_arrays():
    slew, tau = plan_point()
    steps = np.array([0.0, 0.1, 1.0])
    times = settling.time(steps, slew, tau, TOLERANCE)
    assert times.shape == (3,) and times[0] == 0.0 and times[1] < times[2]


# residue after half a period

def test_residue_after_by_hand():
    # 1 V step, 5 ns: slewing ends at 1.63914 ns, linear for 3.36086 ns, 3.36086 / 0.72449 = 4.63894
    # error 0.30651 * exp(-4.63894) = 0.30651 * 0.0096665 = 0.0029629 V, so 0.9970371 V, and the same negated
    slew, tau = plan_point()
    assert settling.residue_after(1.0, slew, tau, 5e-9) == pytest.approx(0.9970371, abs=2e-6)
    assert settling.residue_after(-1.0, slew, tau, 5e-9) == pytest.approx(-0.9970371, abs=2e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_residue_after_is_continuous_at_both_boundaries(sign):
    slew, tau = plan_point()
    half = 2e-9
    for corner in (slew * tau, slew * (tau + half)):
        below = settling.residue_after(sign * corner * (1 - 1e-9), slew, tau, half)
        above = settling.residue_after(sign * corner * (1 + 1e-9), slew, tau, half)
        assert abs(above - below) < 1e-8
    # past the second boundary the output has slewed the whole half period
    beyond = settling.residue_after(sign * slew * (tau + half) * 1.01, slew, tau, half)
    assert beyond == pytest.approx(sign * slew * half)


def test_printed_form_jumps_at_its_own_boundaries():
    slew, tau = plan_point()
    half = 2e-9
    corner = slew * tau
    # at |x| = tau·xi the printed middle segment starts from zero, the first segment from x(1 - exp(-half/tau))
    below = settling.printed_3_11(corner * (1 - 1e-9), slew, tau, half)
    above = settling.printed_3_11(corner * (1 + 1e-9), slew, tau, half)
    assert below == pytest.approx(corner * (1 - math.exp(-half / tau)), rel=1e-6)
    assert abs(above) < 1e-6
    # the printed upper boundary (tau + T_s)·xi lies past the slewing limit, and the segments do not meet there
    upper = slew * (tau + 2 * half)
    below = settling.printed_3_11(upper * (1 - 1e-9), slew, tau, half)
    above = settling.printed_3_11(upper * (1 + 1e-9), slew, tau, half)
    assert above == pytest.approx(slew * half, rel=1e-6)
    assert below - above > 0.1
    # inside the derived middle segment the printed form settles far closer than the derivation
    derived = 1.0 - settling.residue_after(1.0, slew, tau, 5e-9)
    printed = 1.0 - settling.printed_3_11(1.0, slew, tau, 5e-9)
    assert printed < derived / 1000


def test_printed_time_needs_a_linear_segment():
    slew, tau = plan_point()
    corner = slew * tau
    with pytest.raises(ModelError, match="printed middle segment"):
        settling.printed_time(1.0, slew, tau, corner)
    assert settling.printed_time(1.0, slew, tau, corner * (1 - 1e-6)) > 0
    with pytest.raises(ModelError, match="printed middle segment"):
        settling.printed_least_tail_current(6.5e-9, 1.0, BETA, LOAD, GM_ID, 2 / (BETA * GM_ID))


# inputs

@pytest.mark.parametrize("call, name", [
    (lambda: settling.time(float("nan"), 4e8, 1e-9, 1e-3), "step"),
    (lambda: settling.time(-1e-9, 4e8, 1e-9, 1e-3), "step"),
    (lambda: settling.time(1.0, 0.0, 1e-9, 1e-3), "slew_rate"),
    (lambda: settling.time(1.0, 4e8, "1n", 1e-3), "tau"),
    (lambda: settling.time(1.0, 4e8, 1e-9, 0.0), "tolerance"),
    (lambda: settling.time(np.array([]), 4e8, 1e-9, 1e-3), "step"),
    (lambda: settling.time(1.0, 4e8, 1e-9, None), "tolerance"),
    (lambda: settling.tail_slew_rate(0.0, LOAD), "tail_current"),
    (lambda: settling.tail_slew_rate(TAIL, -1e-12), "load"),
    (lambda: settling.time_constant(TAIL, 1.0 + 1e-9, LOAD, GM_ID), "beta"),
    (lambda: settling.time_constant(TAIL, BETA, LOAD, float("inf")), "gm_id"),
    (lambda: settling.least_tail_current(0.0, 1.0, BETA, LOAD, GM_ID, 1e-3), "target_time"),
    (lambda: settling.least_tail_current(6.5e-9, 1.0, 0.0, LOAD, GM_ID, 1e-3), "beta"),
    (lambda: settling.time_at_tail_current(0.0, 1.0, BETA, LOAD, GM_ID, 1e-3), "tail_current"),
    (lambda: settling.residue_after(float("nan"), 4e8, 1e-9, 1e-8), "x"),
    (lambda: settling.residue_after(1.0, 4e8, 1e-9, 0.0), "half_period"),
    (lambda: settling.printed_3_11(1.0, -4e8, 1e-9, 1e-8), "slew_rate"),
    (lambda: settling.feedback_factor(-1e-12, CF, CIN), "cs"),
    (lambda: settling.feedback_factor(CS, 0.0, CIN), "cf"),
    (lambda: settling.feedback_factor(CS, CF, -1e-18), "cin"),
    (lambda: settling.effective_load(CS, CF, CIN, -1e-18), "cout"),
    (lambda: settling.step_left(0.0, 0.5, HOLD, VREF, CS, CF, CIN, COUT), "decision"),
    (lambda: settling.step_left(0.0, 1 + 1e-9, HOLD, VREF, CS, CF, CIN, COUT), "decision"),
    (lambda: settling.step_left(0.0, -2, HOLD, VREF, CS, CF, CIN, COUT), "decision"),
    (lambda: settling.step_left(0.0, "1", HOLD, VREF, CS, CF, CIN, COUT), "decision"),
    (lambda: settling.step_left(0.0, -1, float("nan"), VREF, CS, CF, CIN, COUT), "hold"),
    (lambda: settling.step_left(0.0, -1, HOLD, 0.0, CS, CF, CIN, COUT), "vref"),
    (lambda: settling.step_left(0.0, -1, HOLD, VREF, CS, CF, -0.2e-12, COUT), "cin"),
])
def test_garbled_input_fails(call, name):
    with pytest.raises(ModelError, match=name):
        call()


def test_inputs_at_their_limits_pass():
    assert settling.time_constant(TAIL, 1.0, LOAD, GM_ID) > 0
    assert settling.feedback_factor(CS, CF, 0.0) == pytest.approx(0.5)
    assert settling.effective_load(CS, CF, CIN, 0.0) > 0
    assert settling.time(0.0, 4e8, 1e-9, 1e-3) == 0.0
    # without cin and cout x and the output both go to +0.5 V at the edge, against a -0.5 V residue
    assert settling.step_left(0.0, 1.0, HOLD, VREF, CS, CF, 0.0, 0.0) == pytest.approx(-1.0, abs=1e-12)


# behavioural bench

def settle_after_edge(time, output, clock, final, band, threshold=0.9):
    """Time from the clock's rising crossing of THRESHOLD to the last instant OUTPUT is more than BAND from FINAL."""
    rising = np.flatnonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))
    if not rising.size:
        raise AssertionError("the clock never rises")
    first = rising[0]
    edge = np.interp(threshold, clock[first:first + 2], time[first:first + 2])
    outside = np.flatnonzero(np.abs(output - final) > band)
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last + 1 == len(time):
        raise AssertionError("the output is still outside the band at the end of the run")
    # band crossing interpolated between the last sample outside and the first inside
    excess = np.abs(output[last:last + 2] - final) - band
    crossing = time[last] + (time[last + 1] - time[last]) * excess[0] / (excess[0] - excess[1])
    return crossing - edge


def test_settle_after_edge_on_a_ramp():
    # the clock crosses 0.9 at 1.5, and the ramp leaves the band 0.9 to 1.1 for good at 3 + 0.4/0.5 = 3.8
    time = np.arange(6.0)
    clock = np.array([0.0, 0.0, 1.8, 1.8, 1.8, 1.8])
    ramp = np.array([0.0, 0.0, 0.25, 0.5, 1.0, 1.0])
    assert settle_after_edge(time, ramp, clock, 1.0, 0.1) == pytest.approx(3.8 - 1.5)
    with pytest.raises(AssertionError, match="still outside"):
        settle_after_edge(time, ramp * 0.5, clock, 1.0, 0.1)
    with pytest.raises(AssertionError, match="never rises"):
        settle_after_edge(time, ramp, clock * 0, 1.0, 0.1)


def run_bench(folder, tail_current):
    text = DECK.read_text()
    assert text.count(PARAMETERS) == 1
    (folder / DECK.name).write_text(text.replace(PARAMETERS, f".param itail={tail_current!r} gmid={GM_ID!r}"))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    plot = raw.read(folder / "settling_tanh.raw")[0]
    return plot["time"], plot["outp"] - plot["outn"], plot["phi2"]


@pytest.mark.parametrize("tail_current", [0.55e-3, 156e-6], ids=["550uA", "156uA"])
def test_model_against_the_tanh_bench(tmp_path, tail_current):
    time, output, clock = run_bench(tmp_path, tail_current)
    final = settling.residue(0.0, -1, VREF, CS, CF)
    assert abs(output[-1] - final) < 0.1 * TOLERANCE
    simulated = settle_after_edge(time, output, clock, final, TOLERANCE)

    beta = settling.feedback_factor(CS, CF, CIN)
    load = settling.effective_load(CS, CF, CIN, COUT)
    step = settling.step_left(0.0, -1, HOLD, VREF, CS, CF, CIN, COUT)
    slew = settling.tail_slew_rate(tail_current, load)
    tau = settling.time_constant(tail_current, beta, load, GM_ID)
    model = settling.time(step, slew, tau, TOLERANCE)
    printed = settling.printed_time(step, slew, tau, TOLERANCE)
    figures = f"bench {simulated * 1e9:.3f} ns, model {model * 1e9:.3f} ns, printed {printed * 1e9:.3f} ns"
    assert abs(model - simulated) <= 0.10 * simulated, figures
    if tail_current == 0.55e-3:
        assert simulated > 2 * printed, figures

