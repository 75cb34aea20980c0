import re
from pathlib import Path

import pytest

from polesize import parasitics
from polesize.cli import main

CASES = Path(__file__).resolve().parent / "cases/parasitics"
SMALL = CASES / "small.spice"
FEMTO = 1e-15
PIECE = re.compile(r"\b(outp|outn|vss)__")


def test_wiring_capacitance_worked_by_hand():
    nets = parasitics.read(SMALL).nets

    # outp: Cw0 2 fF to vss is ground; Cw1 3 + Cw2 1.5 = 4.5 fF to outn; Cw4 0.5 fF to inp; total 2 + 4.5 + 0.5 = 7
    assert nets["outp"].ground == pytest.approx(2 * FEMTO, rel=1e-9)
    assert nets["outp"].couplings == pytest.approx({"outn": 4.5 * FEMTO, "inp": 0.5 * FEMTO}, rel=1e-9)
    assert nets["outp"].total == pytest.approx(7 * FEMTO, rel=1e-9)

    # outn: Cw3 4 fF ground; 4.5 fF to outp; Cw5 1 fF to inp; total 4 + 4.5 + 1 = 9.5
    assert nets["outn"].ground == pytest.approx(4 * FEMTO, rel=1e-9)
    assert nets["outn"].couplings == pytest.approx({"outp": 4.5 * FEMTO, "inp": 1 * FEMTO}, rel=1e-9)
    assert nets["outn"].total == pytest.approx(9.5 * FEMTO, rel=1e-9)

    # inp: 0.5 to outp + 1 to outn = 1.5, none to ground
    assert nets["inp"].ground == 0
    assert nets["inp"].total == pytest.approx(1.5 * FEMTO, rel=1e-9)

    # vss takes Cw0 and Cw3 as couplings to outp and outn: 2 + 4 = 6
    assert nets["vss"].ground == 0
    assert nets["vss"].couplings == pytest.approx({"outp": 2 * FEMTO, "outn": 4 * FEMTO}, rel=1e-9)


def test_pieces_and_terminals_per_net():
    nets = parasitics.read(SMALL).nets
    assert nets["outn"].pieces == {"outn", "outn__b_2t0", "outn__b_2t1"}
    pieces = {name: len(net.pieces) for name, net in nets.items()}
    terminals = {name: len(net.terminals) for name, net in nets.items()}
    assert pieces == {"vdd": 1, "vss": 2, "inp": 1, "outp": 2, "outn": 3}
    assert terminals == {"vdd": 0, "vss": 3, "inp": 2, "outp": 2, "outn": 3}


def test_junction_geometry_sits_on_drain_and_source():
    nets = parasitics.read(SMALL).nets
    outn = {(terminal.device, terminal.role): terminal for terminal in nets["outn"].terminals}
    assert (outn["X0", "source"].area, outn["X0", "source"].perimeter) == (0.58, 4.29)
    assert (outn["X1", "drain"].area, outn["X1", "drain"].perimeter) == (2.0, 9.0)
    assert (outn["X2", "pin2"].area, outn["X2", "pin2"].perimeter) == (0.0, 0.0)
    gates = [terminal for terminal in nets["inp"].terminals if terminal.role == "gate"]
    assert len(gates) == 2 and all(terminal.area == 0 for terminal in gates)


def test_group_netlist_of_one_net():
    extraction = parasitics.read(SMALL)
    text = parasitics.group_netlist(extraction, ("outp",), "outp only")
    assert text == (CASES / "small_outp.spice").read_text()


def test_empty_group_has_no_parasitics_and_full_group_keeps_every_capacitor():
    extraction = parasitics.read(SMALL)
    bare = parasitics.group_netlist(extraction, (), "none")
    assert "Cw" not in bare and "Rw" not in bare and not PIECE.search(bare)
    assert "X1 outn inp vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=4 l=0.5" in bare

    full = parasitics.group_netlist(extraction, None, "all")
    assert [line.split()[0] for line in full.split("\n") if line.startswith("C")] == [f"Cw{n}" for n in range(6)]
    assert "X1 outn inp vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=5 w=4 l=0.5" in full
    assert "Rw" not in full and not PIECE.search(full)


@pytest.mark.parametrize("order", ["b first", "c first"])
@pytest.mark.parametrize("larger", ["b", "c"])
def test_largest_coupling_whatever_the_order(order, larger):
    sizes = {"b": "2f", "c": "5f"} if larger == "c" else {"b": "5f", "c": "2f"}
    lines = [f"Cw1 a b {sizes['b']}", f"Cw2 c a {sizes['c']}"]
    if order == "c first":
        lines.reverse()
    cell, ports, elements = parasitics.parse("\n".join([".subckt x a b c", *lines, ".ends"]))
    extraction = parasitics.Extraction(Path("x"), cell, ports, elements, parasitics.summarize(ports, elements))
    assert extraction.nets["a"].largest(1) == [(larger, pytest.approx(5 * FEMTO))]
    row = next(line for line in parasitics.table(extraction, 1) if line.startswith("a "))
    assert row.split()[-2:] == [larger, "5.0"]


@pytest.mark.parametrize("line, message", [
    ("Cw0 a b 1.2.3f", "is not a number"),
    ("Cw0 a b nan", "is not a number"),
    ("Cw0 a b -1e-30", "is negative"),
    ("Rw0 a a__x 10 ohm", "needs two nodes and a value"),
    ("Cw0 a b", "needs two nodes and a value"),
    ("L0 a b 1n", "kind the reader does not know"),
    (".param w=1", "control line"),
    ("X0 a b a b nfet ad=1e", "is not a number"),
    ("X0 a b a b nfet ad=1 w", "name=value"),
    ("X0 a b nfet as=1", "no source"),
    ("Rw0 a b__c 1", "joins nets a and b"),
    ("Cw0 a b 1f\nCW0 b a 1f", "written twice"),
])
def test_garbled_line_fails_with_place(line, message):
    with pytest.raises(parasitics.ParasiticsError, match=message) as caught:
        parasitics.parse(f".subckt x a b\n{line}\n.ends\n", "case.spice")
    assert "case.spice:2" in str(caught.value) or "case.spice:3" in str(caught.value)


def test_zero_capacitance_is_accepted():
    _, _, elements = parasitics.parse(".subckt x a b\nCw0 a b 0\n.ends\n")
    assert elements[0].value == 0


def test_scale_suffixes():
    assert parasitics.value("2f", "x") == pytest.approx(2e-15)
    assert parasitics.value("1M", "x") == pytest.approx(1e-3)
    assert parasitics.value("1meg", "x") == pytest.approx(1e6)


@pytest.mark.parametrize("text, message", [
    ("* a comment only\n", "no .subckt"),
    (".subckt x a b\nCw0 a b 1f\n", "has no .ends"),
    ("+ a b\n.subckt x a b\n.ends\n", ":1: continuation"),
    (".subckt x a\n.ends\nCw0 a 0 1f\n", "outside the subcircuit"),
])
def test_broken_structure_fails(text, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.parse(text, "case.spice")


@pytest.mark.parametrize("name, place", [("garbled.spice", 4), ("unknown_kind.spice", 4)])
def test_bad_file_names_file_and_line(name, place):
    with pytest.raises(parasitics.ParasiticsError, match=f"{name}:{place}:"):
        parasitics.read(CASES / name)


def test_missing_file_fails():
    with pytest.raises(parasitics.ParasiticsError, match="absent.spice: cannot read"):
        parasitics.read(CASES / "absent.spice")


def test_group_with_unknown_net_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no net outq"):
        parasitics.group_netlist(parasitics.read(SMALL), ("outq",), "typo")


def test_commands(tmp_path, capsys):
    assert main(["parasitics", str(SMALL)]) == 0
    rows = capsys.readouterr().out.split("\n")
    assert rows[1].split()[:5] == ["outn", "3", "3", "9.5", "4.0"]

    assert main(["parasitics", str(CASES / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err


@pytest.mark.parametrize("count, lines", [(0, 6), (-1, None)])
def test_coupling_count_limit(count, lines):
    extraction = parasitics.read(SMALL)
    if lines is None:
        with pytest.raises(parasitics.ParasiticsError, match="count of 0 or more"):
            parasitics.table(extraction, count)
    else:
        rows = parasitics.table(extraction, count)
        assert len(rows) == lines and rows[1].split() == ["outn", "3", "3", "9.5", "4.0"]


def test_node_groups_writes_one_netlist_per_group(tmp_path, capsys):
    nets = sorted({net for group in parasitics.GROUPS.values() for net in group or ()})
    lines = [f"Cw{index} {net}__a_{index}t0 vss 1f" for index, net in enumerate(nets)]
    extracted = tmp_path / "ota.spice"
    extracted.write_text("\n".join([f".subckt ota vss {' '.join(nets)}", *lines, ".ends"]) + "\n")

    assert main(["node-groups", str(extracted), "--out", str(tmp_path / "groups")]) == 0
    written = {path.stem.removeprefix("ota_"): path.read_text() for path in (tmp_path / "groups").iterdir()}
    assert sorted(written) == sorted(parasitics.GROUPS)
    assert not (tmp_path / "groups/all.spice").exists()
    assert written["none"].startswith("* written by polesize node-groups from ")
    assert sum(line.startswith("Cw") for line in written["boosters"].split("\n")) == 16
    assert sum(line.startswith("Cw") for line in written["all"].split("\n")) == len(nets)
    assert "Cw" not in written["none"]


def test_node_groups_of_a_cell_without_the_group_nets_fails(tmp_path, capsys):
    assert main(["node-groups", str(SMALL), "--out", str(tmp_path)]) == 1
    assert "no net" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_capacitor_within_one_net_is_kept_apart_and_dropped_when_shorted():
    cell, ports, elements = parasitics.parse(".subckt x a b\nRw0 a a__p1 2\nCw0 a a__p1 1f\nCw1 a__p1 b 2f\n.ends\n")
    nets = parasitics.summarize(ports, elements)
    assert nets["a"].internal == pytest.approx(1 * FEMTO)
    assert nets["a"].total == pytest.approx(2 * FEMTO)
    extraction = parasitics.Extraction(Path("x"), cell, ports, elements, nets)
    assert parasitics.group_netlist(extraction, None, "all").split("\n")[2:4] == ["Cw1 a b 2f", ".ends x"]
