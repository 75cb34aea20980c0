import math
import re
from pathlib import Path

import pytest

from polesize import spice
from decks import load_script

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/swing.spice"
CASES = ROOT / "tests/cases/swing"
INCLUDE = ".include ../netlist/telescopic_ota.spice\n"


def load_check():
    return load_script("swing_check")


def bench_deck(case, bench=None, **params):
    """The swing bench with the amplifier of a case in place of the cell, some case parameters replaced."""
    bench = BENCH.read_text() if bench is None else bench
    if INCLUDE not in bench:
        raise ValueError(f"{BENCH} lacks the include line of the cell")
    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, f"no parameter {name} in {case}"
    return bench.replace(INCLUDE, text)


def overdrive():
    return float(re.search(r"(?m)^\.param .*\bvover=(\S+)", BENCH.read_text()).group(1))


def by_hand(gm=1e-3, a0=1000, ratio=0.7, tail=1e-3, kneehigh=0.5, cliphigh=0.62, kneelow=0.5, cliplow=0.62):
    """Ends, edges and swing of ideal_amplifier.spice, with the 21 levels, the three halvings of each edge's
    bracket and the interpolation in dB of the bench."""
    s0 = gm/(2*a0)
    s1 = s0/ratio
    s2 = s0/tail

    def end(knee, clip):
        return clip + (gm*overdrive()/2 - s0*knee - s1*(clip - knee))/s2

    def gain(level):
        knee, clip = (kneehigh, cliphigh) if level >= 0 else (kneelow, cliplow)
        if abs(level) < knee:
            return a0
        return a0*ratio if abs(level) < clip else a0*tail

    high, low = end(kneehigh, cliphigh), -end(kneelow, cliplow)
    levels = [low + (high - low)*i/20 for i in range(21)]
    gains = [gain(level) for level in levels]
    half = max(gains)/2
    top = max(i for i, value in enumerate(gains) if value >= max(gains))
    below = max(i for i in range(top) if gains[i] < half)
    above = min(i for i in range(top + 1, 21) if gains[i] < half)
    edges = []
    for near, far in ((below + 1, below), (above - 1, above)):
        inside, outside = levels[near], levels[far]
        for _ in range(3):
            middle = (inside + outside)/2
            if gain(middle) >= half:
                inside = middle
            else:
                outside = middle
        over = 20*math.log10(gain(inside)/half)
        span = 20*math.log10(gain(inside)/gain(outside))
        edges.append(inside + (outside - inside)*over/span)
    return {"swing_end_low_v": low, "swing_end_high_v": high, "swing_low_v": edges[0], "swing_high_v": edges[1],
            "swing_vpp": edges[1] - edges[0]}


def run(tmp_path, case, **params):
    """The figures of the bench on a case, with the kit's tt models for the switches of its mdac probe."""
    return spice.values(spice.run(spice.deck(bench_deck(case, **params), "tt", 27), tmp_path, 120))


# h reaches 0.25 uA at the knee and 0.3357 uA at the clip, so the ends lie at +/-(0.62 + (300 - 0.3357) uA/0.5 mS)
# = +/-1.219329 V and the levels 0.121933 V apart. Level 15 sits at 0.609664 V on the 0.7*a0 segment and level 16
# on the tail. The three halvings all land on the tail, so the bracket ends at 0.624906 V, and the edge lies
# 20*log10(1.4)/20*log10(700) of it past level 15, at +/-0.610447 V
def test_bench_reads_the_swing_of_an_ideal_amplifier(tmp_path):
    figures = run(tmp_path, "ideal_amplifier.spice")
    assert figures["swing_end_high_v"] == pytest.approx(1.219329, abs=2e-5)
    assert figures["swing_high_v"] == pytest.approx(0.610447, abs=2e-5)
    assert figures["swing_vpp"] == pytest.approx(1.220894, abs=4e-5)
    assert figures["swing_peak_db"] == pytest.approx(60.0, abs=0.01)


# in the mdac probe the ideal amplifier's outputs carry gcmo*(cmoff - x) + gcm*(cmref - cmfb), where x is their
# common mode against vcm. The probe's servo starts cmfb at cmref + x and lets go of it, so x settles at
# cmoff*gcmo/(gcmo + gcm) = 5/6 of cmoff; the swing of the differential curve does not depend on it
@pytest.mark.parametrize("cmoff", [0.03, -0.01], ids=["above_vcm", "below_vcm"])
def test_common_mode_comes_from_the_mdac_probe(tmp_path, cmoff):
    figures = run(tmp_path, "ideal_amplifier.spice", cmoff=cmoff)
    assert figures["swing_cm_mv"] == pytest.approx(1000*cmoff*5/6, abs=0.05)
    assert figures["swing_vpp"] == pytest.approx(by_hand()["swing_vpp"], abs=4e-5)


# a gain of 0.51*a0 at level 15 keeps it inside the band and 0.49*a0 puts it outside, so the edge moves from
# past level 15 to before it
@pytest.mark.parametrize("ratio", [0.51, 0.49], ids=["just_inside", "just_outside"])
def test_edge_follows_the_level_at_6_db(tmp_path, ratio):
    figures = run(tmp_path, "ideal_amplifier.spice", ratio=ratio)
    hand = by_hand(ratio=ratio)
    level_15 = hand["swing_end_low_v"] + (hand["swing_end_high_v"] - hand["swing_end_low_v"])*15/20
    assert (hand["swing_high_v"] > level_15) == (ratio > 0.5)
    for name in ("swing_low_v", "swing_high_v", "swing_vpp"):
        assert figures[name] == pytest.approx(hand[name], abs=2e-5), name


@pytest.mark.parametrize("sides", [
    {"kneehigh": 0.3, "cliphigh": 0.42},
    {"kneelow": 0.3, "cliplow": 0.42},
], ids=["binding_high", "binding_low"])
def test_lopsided_curve_is_read_on_both_sides(tmp_path, sides):
    figures = run(tmp_path, "ideal_amplifier.spice", **sides)
    hand = by_hand(**sides)
    assert (hand["swing_high_v"] < -hand["swing_low_v"]) == ("kneehigh" in sides)
    for name in ("swing_end_low_v", "swing_end_high_v", "swing_low_v", "swing_high_v", "swing_vpp"):
        assert figures[name] == pytest.approx(hand[name], abs=2e-5), name


def test_amplifier_that_cannot_hold_a_level_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no operating point with the outputs at rest"):
        run(tmp_path, "dead_output.spice")


def test_garbled_amplifier_fails(tmp_path):
    deck = bench_deck("ideal_amplifier.spice").replace("bp vcm outp i=", "bp vcm outp i=((")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, 60)


# hand check of doc/benches/swing_check.py: 2*(xp - |vdsat| - vcm) for the pmos cascode against
# 2*(vcm - xn - vdsat) for the nmos cascode, the smaller one binding
@pytest.mark.parametrize("xp, xn, binding, level", [
    (1.40, 0.40, "mpc", 0.40),
    (1.50, 0.72, "mnc", 0.36),
], ids=["pmos_nearer", "nmos_nearer"])
def test_check_takes_the_cascode_that_leaves_saturation_first(xp, xn, binding, level):
    check = load_check()
    found = check.cascode_limit({"xp": xp, "xn": xn, "vdsat_mpc": 0.2, "vdsat_mnc": 0.1}, vcm=1.0)
    assert found["binding"] == binding
    assert found["level_v"] == pytest.approx(level)


def test_check_fails_on_a_missing_figure():
    check = load_check()
    with pytest.raises(check.CheckError, match="vdsat_mnc"):
        check.figures("xp = 1.4\nxn = 0.4\nvdsat_mpc = 0.2\n", ("xp", "xn", "vdsat_mpc", "vdsat_mnc"))


def test_check_fails_on_a_garbled_figure():
    check = load_check()
    with pytest.raises(check.CheckError, match="xn"):
        check.figures("xp = 1.4\nxn = nan\nvdsat_mpc = 0.2\nvdsat_mnc = 0.1\n", ("xp", "xn", "vdsat_mpc",
                                                                                "vdsat_mnc"))
