import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/booster"
NETS = ["gn1", "gn2", "gp1", "gp2"]

spec = importlib.util.spec_from_file_location("booster", ROOT / "benches/booster.py")
booster = importlib.util.module_from_spec(spec)
spec.loader.exec_module(booster)

RC = (CASES / "rc.spice").read_text()
SCHEMATIC = (CASES / "schematic.spice").read_text()


def place(netlist):
    return booster.place_probe(netlist, SCHEMATIC, NETS)


def transistors(cells):
    """Drain, gate and source of every transistor of the cell, by name."""
    return {words[0]: tuple(words[1:4]) for words in map(str.split, cells.split("\n")) if words and words[0][0] == "X"}


def test_output_terminals_move_onto_their_own_branch_nodes():
    cells, branches = place(RC)

    assert transistors(cells) == {
        "X0": ("gn1_a0", "dn1", "tn1"), "X1": ("vdd", "mn1", "gn1_a1"), "X2": ("gn1_a2", "mn1", "vdd"),
        "X3": ("outn", "gn1", "xn1"),
        "X4": ("gn2_a0", "dn2", "tn2"), "X5": ("gn2_a0", "mn2", "vdd"), "X6": ("vdd", "mn2", "gn2_a0"),
        "X7": ("xn2", "gn2__a_2t1", "outp"),
        "X8": ("gp1_a0", "dp1", "tp1"), "X9": ("tp1", "dp1", "gp1_a0"), "X10": ("gp1_a0", "mp1", "vss"),
        "X11": ("outn", "gp1", "xp1"),
        "X12": ("gp2_a0", "dp2", "tp2"), "X13": ("gp2_a1", "dp2", "tp2"), "X14": ("gp2_a1", "mp2", "vss"),
        "X15": ("outp", "gp2", "xp2"),
    }
    assert cells.split("\n")[1].split()[15:] == [
        "gn1_a0", "gn1__a_1t0", "gn1_a1", "gn1__a_1t1", "gn1_a2", "gn1__a_1t2", "gn2_a0", "gn2__a_2t0",
        "gp1_a0", "gp1", "gp2_a0", "gp2__a_4t0", "gp2_a1", "gp2__a_4t1"]
    wiring = [line for line in RC.split("\n") if line[:1] in "RC"]
    assert [line for line in cells.split("\n") if line[:1] in "RC"] == wiring
    assert [(branch.net, branch.piece, len(branch.terminals)) for branch in branches] == [
        ("gn1", "gn1__a_1t0", 1), ("gn1", "gn1__a_1t1", 1), ("gn1", "gn1__a_1t2", 1), ("gn2", "gn2__a_2t0", 3),
        ("gp1", "gp1", 3), ("gp2", "gp2__a_4t0", 1), ("gp2", "gp2__a_4t1", 2)]


def test_probe_lies_between_the_moved_terminals_and_their_pieces():
    _, branches = place(RC)
    pins, lines = booster.probes(branches)

    assert pins == ["gn1_a0", "gn1_b0", "gn1_a1", "gn1_b1", "gn1_a2", "gn1_b2", "gn2_a0", "gn2_b0",
                    "gp1_a0", "gp1_b0", "gp2_a0", "gp2_b0", "gp2_a1", "gp2_b1"]
    assert lines[lines.index("vser_p ser_p 0 dc 0 portnum 5 z0=50"):] == [
        "vser_p ser_p 0 dc 0 portnum 5 z0=50",
        "eser_gp1_a0 gp1_b0 mid_gp1_a0 ser_p 0 0.5",
        "vamp_gp1_a0 mid_gp1_a0 gp1_a0 dc 0",
        "fser_gp1_a0 ser_p 0 vamp_gp1_a0 -0.5",
        "eser_gp2_a0 gp2_b0 mid_gp2_a0 ser_p 0 -0.5",
        "vamp_gp2_a0 mid_gp2_a0 gp2_a0 dc 0",
        "fser_gp2_a0 ser_p 0 vamp_gp2_a0 0.5",
        "eser_gp2_a1 gp2_b1 mid_gp2_a1 ser_p 0 -0.5",
        "vamp_gp2_a1 mid_gp2_a1 gp2_a1 dc 0",
        "fser_gp2_a1 ser_p 0 vamp_gp2_a1 0.5",
        "vsh_p sh_p gp2_b0 dc 0 portnum 6 z0=50",
        "csh_p sh_p gp1_b0 1",
    ]
    assert "vsh_n sh_n gn2_b0 dc 0 portnum 4 z0=50" in lines and "csh_n sh_n gn1_b0 1" in lines
    assert sum(line.startswith("eser_gn1_") for line in lines) == 3


def test_bench_deck_takes_the_pins_and_probes():
    _, branches = place(RC)
    pins, lines = booster.probes(branches)
    deck = booster.write_deck(booster.BENCH.read_text(), "header.spice", "probed.spice", pins, lines)

    assert re.search(r"(?m)^xdut vdd .* cmfb gn1_a0 gn1_b0 .* gp2_a1 gp2_b1 telescopic_ota$", deck)
    assert deck.index("vser_main") < deck.index(".include \"probed.spice\"") < deck.index(".control")


@pytest.mark.parametrize("netlist, message", [
    (re.sub(r"gn2", "gx2", RC), "has no net gn2"),
    (re.sub(r"(?m)^X[456] .*\n", "", RC), "net gn2 carries no drain or source terminal"),
    ("* a list of parts\nR1 a b 1k\n", "holds 0 definitions of cell telescopic_ota"),
    (RC.replace(".ends", ""), "has no .ends line"),
    (RC.replace("X0 gn1__a_1t0 dn1 tn1 vss", "X0 gn1__a_1t0 dn1 vss"), "transistor line with 3 nodes"),
    (RC.replace("w=12 l=0.5\nX1", "w=12 l=\nX1"), "without a readable w, l, m or nf"),
], ids=["missing_net", "no_booster_devices", "no_cell", "no_ends", "three_nodes", "no_length"])
def test_netlist_the_probe_cannot_read_fails(netlist, message):
    with pytest.raises(booster.BoosterError, match=message):
        place(netlist)


# the schematic's two output devices on gn1 have 1 + 2 fingers, so 3 terminals must move
@pytest.mark.parametrize("netlist, message", [
    (RC.replace("X3 ", "X16 gn1__a_1t2 mn1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25\nX3 "),
     r"gn1: 4 drain or source terminals found \(1 sky130_fd_pr__nfet_01v8 w=12 l=0.5, 3 sky130_fd_pr__pfet_01v8"),
    (re.sub(r"(?m)^X2 .*\n", "", RC), r"gn1: 2 drain or source terminals found .* have 3 fingers"),
    (RC.replace("gn1__a_1t1 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.25",
                "gn1__a_1t1 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5"),
     r"gn1: 3 drain or source terminals found .*pfet_01v8 w=12 l=0.5"),
], ids=["one_too_many", "one_too_few", "wrong_device"])
def test_terminal_count_off_the_schematic_fails(netlist, message):
    with pytest.raises(booster.BoosterError, match=message):
        place(netlist)


def test_schematic_without_two_output_devices_fails():
    schematic = re.sub(r"(?m)^XMBN1LA .*\n", "", SCHEMATIC)
    with pytest.raises(booster.BoosterError, match="schematic has 1 drain or source terminals on gn1"):
        booster.place_probe(RC, schematic, NETS)


def ideal_loop(tmp_path, **params):
    """Crossover in MHz and phase margin of the ideal case with two fingers per side, probed as the bench does."""
    text = (CASES / "ideal_fingers.spice").read_text()
    for name, value in params.items():
        text = re.sub(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
    lines = booster.probe_lines("main", 1, [[("b1p", "a1p", "f1p"), ("b2p", "a2p", "f2p")],
                                            [("b1n", "a1n", "f1n"), ("b2n", "a2n", "f2n")]])
    lines += booster.probe_lines("n", 3, [[("d1b", "d1a", "d1")], [("d2b", "d2a", "d2")]])
    lines += booster.probe_lines("p", 5, [[("d3b", "d3a", "d3")], [("d4b", "d4a", "d4")]])
    (tmp_path / "booster.sp").write_text(text.replace(booster.PROBE_MARK, booster.PROBE_MARK + "\n".join(lines) + "\n"))
    frequency, matrix = booster.simulate(tmp_path)
    hertz, margin = booster.crossover(frequency, booster.tian(matrix, 0), "main")
    return hertz / 1e6, margin


# the cases of tests/test_loop.py. gm/2 per side into 1 pF with beta = 1/2 crosses at 100 MHz on its second pole,
# an output resistance of 1591.5 ohm per side without that pole gives 135 deg, and a negative gm turns the phase by
# 180 deg. With the output resistance the pieces sit 1 mohm from the output, because 30 ohm in series with the
# 3.2 kohm of each finger moves the crossover by 1 %
@pytest.mark.parametrize("params, crossover_mhz, pm_deg", [
    ({}, 100.0, 45.0),
    ({"ro": 1591.549, "fpole": 1e15, "rpiece": "1m"}, 100.0, 135.0),
    ({"gm": "-1.777153m"}, 100.0, 225.0),
], ids=["second_pole", "output_resistance", "negative_gm"])
def test_spread_probe_reads_the_loop_gain_of_an_ideal_transconductor(tmp_path, params, crossover_mhz, pm_deg):
    hertz, margin = ideal_loop(tmp_path, **params)
    assert hertz == pytest.approx(crossover_mhz, rel=1e-4)
    assert margin % 360 == pytest.approx(pm_deg, abs=0.01)


def test_loop_gain_that_never_falls_through_one_fails():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(booster.BoosterError, match="nmos booster loop gain never falls through 1"):
        booster.crossover(frequency, 0.5 / (1 + 1j * frequency / 1e6), "nmos booster")


def test_run_without_signoff_settings_fails(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    done = subprocess.run([booster.sys.executable, str(ROOT / "benches/booster.py")], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.strip().split("\n") == [
        "booster: no netlist, header, folder; run it from signoff or give --netlist"]


def nodeset_values(lines):
    return dict(word.split("=") for line in lines for word in line.split()[1:])


def test_every_piece_and_pin_starts_at_its_net_level():
    cells, _ = place(RC)
    levels = {"xdut.gn1": 1.24, "xdut.dn1": 0.9, "xdut.mn1": 1.1, "gn1": 1.25, "xdut.vdd": 1.8}
    found = nodeset_values(booster.nodesets(cells, levels))
    # a piece of gn1 inside the cell and a branch pin of gn1 outside it take different levels of the same net
    assert found["v(xdut.gn1)"] == "1.24"
    assert found["v(gn1_a0)"] == "1.25"
    assert found["v(xdut.dn1)"] == "0.9" and found["v(xdut.mn1)"] == "1.1"
    assert all(value in {"1.24", "1.25", "0.9", "1.1"} for value in found.values())
    assert not any(name.startswith(("v(xdut.gn2", "v(xdut.vdd", "v(vdd")) for name in found)


def test_pieces_of_a_net_share_its_level():
    cells, _ = place(RC)
    found = nodeset_values(booster.nodesets(cells, {"xdut.gn1": 1.24}))
    pieces = [name for name in found if name.startswith("v(xdut.gn1__")]
    assert pieces and all(found[name] == "1.24" for name in pieces)


def test_no_level_for_any_node_fails():
    cells, _ = place(RC)
    with pytest.raises(booster.BoosterError, match="no node of the probed cell has a level on the schematic"):
        booster.nodesets(cells, {"xdut.nokit": 1.0})
