import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from polesize import spice

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/mdac_post.py"
CASES = ROOT / "tests/cases/mdac_post"
NS = 1e-9
MV = 1e-3
VECTORS = ("v(outp)", "v(outn)", "v(phi2)", "v(xdut.gn1)", "v(xdut.gn2)", "v(xdut.gp1)", "v(xdut.gp2)")

# 70 ns in 10 ps steps, and the clock of the mdac testbench, whose last rise crosses 0.9 V at 30.05 ns
STEP = 10e-12
TIME = np.arange(7001) * STEP
CLOCK = [(10, 0), (10.1, 1.8), (19.6, 1.8), (19.7, 0), (30, 0), (30.1, 1.8)]
EDGE = 30.05 * NS

# a 1 V step with tau = 1 ns is 1 mV from final after tau * ln(1 V / 1 mV) = 1 ns * 6.907755 = 6.907755 ns,
# and the chord between samples puts the crossing late by at most h^2 / (8 tau) = (0.01 ns)^2 / 8 ns = 0.0125 ps
TAU = 1 * NS
SETTLE_NS = 6.907755
TOLERANCE_NS = 1e-3


def clock(corners):
    times, volts = zip(*corners)
    return np.interp(TIME, np.array(times) * NS, volts)


def step(edge=EDGE, sign=+1):
    return sign * np.where(TIME < edge, -0.5, 0.5 - np.exp(-(TIME - edge) / TAU))


def write_raw(path, vectors):
    names = ["time", *vectors]
    header = ["Title: mdac post test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    rows = np.column_stack([TIME, *vectors.values()])
    path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + rows.astype("<f8").tobytes())


def write_run(folder, vdiff=None, phi2=None, settle_ns=SETTLE_NS, leave_out=()):
    vdiff = step() if vdiff is None else vdiff
    phi2 = clock(CLOCK) if phi2 is None else phi2
    vectors = {"v(outp)": 1.0 + vdiff / 2, "v(outn)": 1.0 - vdiff / 2, "v(phi2)": phi2}
    vectors |= {name: np.full_like(TIME, 1.2) for name in VECTORS[3:]}
    write_raw(folder / "mdac.raw", {name: values for name, values in vectors.items() if name not in leave_out})
    (folder / "run.log").write_text(f'binary raw file "mdac.raw"\nsettle_ns = {settle_ns:.10e}\n')
    return folder


def post(folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def figures(folder):
    done = post(folder)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert sorted(found) == ["settle_gap_ns", "settle_numpy_ns"]
    return {name: float(value) for name, value in found.items()}


def fails(folder, *fragments):
    done = post(folder)
    lines = done.stderr.splitlines()
    assert done.returncode == 1 and done.stdout == ""
    assert len(lines) == 1 and "Traceback" not in done.stderr, done.stderr
    for fragment in fragments:
        assert fragment in lines[0]


# settling time

@pytest.mark.parametrize("sign", [+1, -1])
def test_first_order_step_by_hand(tmp_path, sign):
    found = figures(write_run(tmp_path, vdiff=step(sign=sign)))
    assert found["settle_numpy_ns"] == pytest.approx(SETTLE_NS, abs=TOLERANCE_NS)


@pytest.mark.parametrize("excursion_mv, settle_ns", [
    # 1.0001 mV at 50.05 ns and nil 10 ps later leaves the band at 20 ns + 10 ps * 0.0001 / 1.0001 after the edge
    (1.0001, 20.000001),
    (0.9999, SETTLE_NS),
])
def test_excursion_at_the_band_edge(tmp_path, excursion_mv, settle_ns):
    vdiff = step()
    vdiff[round((EDGE + 20 * NS) / STEP)] += excursion_mv * MV
    found = figures(write_run(tmp_path, vdiff=vdiff))
    assert found["settle_numpy_ns"] == pytest.approx(settle_ns, abs=TOLERANCE_NS)


def test_output_still_moving_at_the_end_fails(tmp_path):
    # a drift of 20 mV/ns from 60 ns puts the last sample 2 mV from the value 0.1 ns before it
    vdiff = step() + np.where(TIME > 60 * NS, (TIME - 60 * NS) * 20 * MV / NS, 0.0)
    fails(write_run(tmp_path, vdiff=vdiff), "mdac.raw", "has not settled")


# clock edge

@pytest.mark.parametrize("corners, edge_ns", [
    # a 2 ns ramp to 1.8 V crosses 0.9 V halfway, and a 1 ns ramp to 1.0 V at nine tenths
    ([(10, 0), (10.1, 1.8), (19.6, 1.8), (19.7, 0), (30, 0), (32, 1.8)], 31.0),
    ([(10, 0), (12, 1.8), (19.6, 1.8), (19.7, 0), (30, 0), (30.1, 1.8)], 30.05),
    ([(10, 0), (10.1, 1.8), (19.6, 1.8), (19.7, 0), (30, 0), (31, 1.0)], 30.9),
    ([(10, 0), (11, 1.0), (19.6, 1.0), (19.7, 0), (30, 0), (30.1, 1.8)], 30.05),
    ([(10, 0), (10.1, 1.8), (19.6, 1.8), (19.7, 0), (30, 0), (30.1, 1.8), (50, 1.8), (50.1, 0)], 30.05),
])
def test_last_rising_edge_starts_the_measurement(tmp_path, corners, edge_ns):
    found = figures(write_run(tmp_path, vdiff=step(edge=edge_ns * NS), phi2=clock(corners)))
    assert found["settle_numpy_ns"] == pytest.approx(SETTLE_NS, abs=TOLERANCE_NS)


def test_clock_without_a_rise_fails(tmp_path):
    fails(write_run(tmp_path, phi2=clock([(0, 1.8), (20, 1.8), (20.1, 0)])), "v(phi2)", "never rises through 0.9")


def test_clock_rising_after_the_final_value_fails(tmp_path):
    fails(write_run(tmp_path, phi2=clock(CLOCK + [(69.9, 0), (69.92, 1.8)])), "not before the final value")


# comparison with .meas

@pytest.mark.parametrize("meas_ns", [6.0, 8.0])
def test_gap_is_numpy_minus_meas(tmp_path, meas_ns):
    found = figures(write_run(tmp_path, settle_ns=meas_ns))
    assert found["settle_gap_ns"] == pytest.approx(found["settle_numpy_ns"] - meas_ns, abs=1e-6)
    assert found["settle_gap_ns"] == pytest.approx(SETTLE_NS - meas_ns, abs=TOLERANCE_NS)


def test_agrees_with_ngspice_on_an_rc_pair(tmp_path):
    output = spice.run((CASES / "rc.spice").read_text(), tmp_path, timeout_s=60)
    (tmp_path / "run.log").write_text(output)
    found = figures(tmp_path)
    assert abs(found["settle_gap_ns"]) < 0.1
    assert found["settle_numpy_ns"] == pytest.approx(SETTLE_NS, abs=0.1)


# faults

def test_unset_signoff_dir_fails():
    fails(None, "SIGNOFF_DIR is not set")


def test_missing_raw_file_fails(tmp_path):
    (write_run(tmp_path) / "mdac.raw").unlink()
    fails(tmp_path, "mdac.raw", "no such raw file")


@pytest.mark.parametrize("case, message", [
    ("cut_short.bin", "is cut short"),
    ("not_raw.txt", "not an ngspice raw file"),
])
def test_garbled_raw_file_fails(tmp_path, case, message):
    write_run(tmp_path)
    shutil.copy(CASES / case, tmp_path / "mdac.raw")
    fails(tmp_path, "mdac.raw", message)


@pytest.mark.parametrize("vector", ["v(outp)", "v(outn)", "v(phi2)"])
def test_missing_vector_fails(tmp_path, vector):
    fails(write_run(tmp_path, leave_out=[vector]), "mdac.raw", f"no vector {vector}")


@pytest.mark.parametrize("case, message", [
    ("no_settle.txt", "no 'settle_ns = number' line"),
    ("settle_twice.txt", "settle_ns is printed with different values (10.73173, 9)"),
    ("settle_nan.txt", "'settle_ns = nan' does not give a finite number"),
])
def test_run_log_without_one_settle_ns_fails(tmp_path, case, message):
    write_run(tmp_path)
    shutil.copy(CASES / case, tmp_path / "run.log")
    fails(tmp_path, "run.log", message)


def test_missing_run_log_fails(tmp_path):
    (write_run(tmp_path) / "run.log").unlink()
    fails(tmp_path, "run.log", "no such log")
