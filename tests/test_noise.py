import math
import re
from pathlib import Path

import numpy as np
import pytest

from polesize import spice
from decks import control_section, load_script, splice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/noise.spice"
CASE = ROOT / "tests/cases/noise/ideal_gain.spice"
SOURCE_MARK = "* source arrangement of benches/noise.spice\n"
CONTROL_MARK = "* control section of benches/noise.spice\n"

# 4kT at 27 C with ngspice's own Boltzmann constant
KT4 = 4 * 1.38064852e-23 * 300.15


def load_check():
    return load_script("noise_check")


def referral_parts(bench):
    """The input sources and the control section of the noise bench, as written there."""
    sources = [line for line in bench.split("\n") if re.match(r"(vsig|esig[pn]|cin[pn]) ", line)]
    control = control_section(bench)
    if len(sources) != 5 or control is None:
        raise ValueError("noise bench lacks its five input sources or its control section")
    return "\n".join(sources) + "\n", control


def hand_deck(bench, **params):
    """The ideal case with the bench's own sources and control section spliced in, and some parameters replaced."""
    sources, control = referral_parts(bench)
    return splice(CASE, {SOURCE_MARK: sources, CONTROL_MARK: control}, **params)


# rin sits at the input, so the input noise is its own density at any gain. rout sits at the output, so the
# input noise is its density over the differential gain; a referral per side would read twice as much
@pytest.mark.parametrize("params, density", [
    ({"gain": 100, "rin": "1k"}, math.sqrt(KT4 * 1e3)),
    ({"gain": 10, "rin": "4k"}, math.sqrt(KT4 * 4e3)),
    ({"gain": 10, "rin": "1u", "rout": "1k"}, math.sqrt(KT4 * 1e3) / 10),
    ({"gain": 40, "rin": "1u", "rout": "1k"}, math.sqrt(KT4 * 1e3) / 40),
], ids=["input_gain_100", "input_gain_10", "output_gain_10", "output_gain_40"])
def test_bench_refers_the_noise_of_an_ideal_stage_to_its_differential_input(tmp_path, params, density):
    figures = spice.values(spice.run(hand_deck(BENCH.read_text(), **params), tmp_path, 30))
    assert figures["input_nv_rthz"] == pytest.approx(1e9 * density, rel=1e-3)
    assert figures["input_1khz_nv_rthz"] == pytest.approx(1e9 * density, rel=1e-3)
    assert figures["gain_1khz_db"] == pytest.approx(20 * math.log10(params["gain"]), abs=1e-3)


def test_sweep_without_a_point_at_10_mhz_fails(tmp_path):
    bench = BENCH.read_text()
    cut, count = re.subn(r"(?m)^(noise .* )10Meg$", r"\g<1>9Meg", bench)
    assert count == 1
    with pytest.raises(spice.SpiceError):
        spice.run(hand_deck(cut), tmp_path, 30)


def test_hand_case_without_the_bench_control_section_fails():
    bench = BENCH.read_text()
    with pytest.raises(ValueError, match="control section"):
        hand_deck(bench.replace(".control\n", "").replace(".endc\n", ""))


@pytest.mark.parametrize("ratio, inside", [
    (1.29, True), (1.31, False), (0.71, True), (0.69, False),
], ids=["high_inside", "high_outside", "low_inside", "low_outside"])
def test_hand_check_tolerance(ratio, inside):
    check = load_check()
    assert check.TOLERANCE == 0.30
    assert check.within(ratio * 5e-9, 5e-9) is inside


def test_gamma_of_a_square_law_device():
    check = load_check()
    # vdsat = 2 id/gm, so gm vdsat/id = 2, times rnoia^2 of the kit's nfet
    assert check.gamma("nfet", 1e-3, 0, 0, 1e-4, 0.2) == pytest.approx(2 * 0.94 ** 2 * (1 - (0.26 / 0.94) ** 2))


def test_hand_check_matches_the_bench_on_the_schematic(tmp_path):
    check = load_check()
    figures, parts, density, _ = check.run(ROOT / "netlist/telescopic_ota.spice", "tt", 27, tmp_path)
    assert parts["total"] == pytest.approx(1e-9 * figures["input_nv_rthz"], rel=1e-4)
    assert check.within(density, parts["thermal"])


def test_check_without_raw_file_fails(tmp_path):
    check = load_check()
    with pytest.raises(check.CheckError, match="no such raw file"):
        check.split(tmp_path / "noise_check.raw")


def test_check_on_garbled_raw_file_fails(tmp_path):
    check = load_check()
    path = tmp_path / "noise_check.raw"
    path.write_bytes(b"Title: cut\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 4\n"
                     b"No. Points: 41\nVariables:\n\t0\tfrequency\tfrequency\nBinary:\n" + bytes(64))
    with pytest.raises(check.CheckError):
        check.split(path)


def write_noise_raw(path, frequency, vectors):
    names = ["frequency", *vectors]
    header = ["Title: noise check test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    rows = np.column_stack([frequency, *vectors.values()])
    path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + rows.astype("<f8").tobytes())


def spectrum(frequency, gain=10.0):
    thermal = np.full(len(frequency), 3e-9 * gain)
    flicker = 4e-9 * gain * np.sqrt(1e7 / frequency)
    total = np.hypot(thermal, flicker)
    return {"inoise_spectrum": total / gain, "onoise_spectrum": total,
            "onoise.m.x1.msky130_fd_pr__nfet_01v8.id": thermal,
            "onoise.m.x1.msky130_fd_pr__nfet_01v8.1overf": flicker,
            "onoise.m.x1.msky130_fd_pr__nfet_01v8": total}


def test_check_splits_thermal_and_flicker_noise(tmp_path):
    check = load_check()
    frequency = np.logspace(3, 7, 41)
    path = tmp_path / "noise_check.raw"
    write_noise_raw(path, frequency, spectrum(frequency))
    parts = check.split(path)
    assert parts["total"] == pytest.approx(5e-9)
    assert parts["thermal"] == pytest.approx(3e-9)
    assert parts["flicker"] == pytest.approx(4e-9)


def test_check_without_a_point_at_10_mhz_fails(tmp_path):
    check = load_check()
    frequency = np.logspace(3, 6.9, 40)
    path = tmp_path / "noise_check.raw"
    write_noise_raw(path, frequency, spectrum(frequency))
    with pytest.raises(check.CheckError, match="no single point"):
        check.split(path)


def test_check_with_a_missing_noise_source_fails(tmp_path):
    check = load_check()
    frequency = np.logspace(3, 7, 41)
    vectors = spectrum(frequency)
    del vectors["onoise.m.x1.msky130_fd_pr__nfet_01v8.1overf"]
    path = tmp_path / "noise_check.raw"
    write_noise_raw(path, frequency, vectors)
    with pytest.raises(check.CheckError, match="do not add up"):
        check.split(path)


def test_check_without_a_device_figure_fails():
    check = load_check()
    with pytest.raises(check.CheckError, match="printed no xmni1_"):
        check.hand({"input_nv_rthz": 9.4}, 27)


def test_check_deck_without_the_noise_line_fails():
    check = load_check()
    bench = BENCH.read_text()
    with pytest.raises(check.CheckError, match="noise line"):
        check.check_deck(re.sub(r"(?m)^noise .*\n", "", bench))
