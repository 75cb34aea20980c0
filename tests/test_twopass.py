import os
import subprocess
import sys
from pathlib import Path

import pytest

from polesize import twopass

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/twopass"
DIVIDER = (CASES / "divider.spice").read_text()


def test_wire_pieces_merge_into_the_named_net():
    shorted, pieces = twopass.short_wires(DIVIDER)
    assert "Rw" not in shorted
    assert "R0 vdd out 1k" in shorted and "R1 out vss 1k" in shorted
    assert "C0 out vss 1f" in shorted
    assert pieces == {"vdd__a_1_2n0": "vdd", "vdd__a_1_2t3": "vdd", "out__b_4_5t1": "out"}


@pytest.mark.parametrize("order", ["named first", "named second"])
def test_named_piece_is_kept_whatever_the_order(order):
    line = "Rw2 out out__b_4_5t1 0.25" if order == "named first" else "Rw2 out__b_4_5t1 out 0.25"
    _, pieces = twopass.short_wires(DIVIDER.replace("Rw2 out out__b_4_5t1 0.25", line))
    assert pieces["out__b_4_5t1"] == "out"


def test_two_unnamed_pieces_keep_the_lower_name_in_both_orders():
    for line in ("Rw9 gn1__a_2 gn1__a_1 3", "Rw9 gn1__a_1 gn1__a_2 3"):
        _, pieces = twopass.short_wires(".subckt x gn1\n" + line + "\n.ends\n")
        assert pieces == {"gn1__a_2": "gn1__a_1"}


def test_resistor_between_two_nets_is_kept():
    shorted, pieces = twopass.short_wires(".subckt x a b\nR5 a b__c_1 10\nRw1 b b__c_1 1\n.ends\n")
    assert "R5 a b 10" in shorted and pieces == {"b__c_1": "b"}


def test_garbled_resistor_line_fails():
    with pytest.raises(twopass.BenchError, match="resistor line"):
        twopass.short_wires(".subckt x a\nRw0 a\n.ends\n")


def test_missing_voltage_of_a_merged_net_fails():
    _, pieces = twopass.short_wires(DIVIDER)
    with pytest.raises(twopass.BenchError, match="no voltage for out"):
        twopass.nodesets(pieces, {"xdut.vdd": 1.8}, "xdut")


def test_nodesets_take_the_net_voltage():
    _, pieces = twopass.short_wires(DIVIDER)
    lines = twopass.nodesets(pieces, {"xdut.vdd": 1.8, "xdut.out": 0.9}, "xdut")
    assert lines == [".nodeset v(xdut.out__b_4_5t1)=0.9", ".nodeset v(xdut.vdd__a_1_2n0)=1.8", ".nodeset v(xdut.vdd__a_1_2t3)=1.8"]


def test_stepping_failure_is_recognised():
    assert twopass.STEPPING_FAILED.search("Note: Starting source stepping\nWarning: source stepping failed\n")
    assert twopass.STEPPING_FAILED.search("Note: Transient op started\n")
    assert not twopass.STEPPING_FAILED.search("Note: Dynamic gmin stepping completed\n")


def test_figure_comes_from_the_full_netlist(tmp_path):
    figures = dict(twopass.run(CASES / "divider_bench.spice", CASES / "header.spice", CASES / "divider.spice", tmp_path, "divider"))
    # 1.8 V * (1000 + 0.25) / (0.5 + 2 + 1000 + 0.25 + 1000); the shorted netlist alone gives 900 mV
    assert float(figures["half_mv"]) == pytest.approx(898.989, abs=0.01)
    assert (tmp_path / "shorted.spice").exists() and (tmp_path / "bench.spice").exists()


@pytest.mark.parametrize("missing", ["deck", "header", "netlist"])
def test_missing_input_fails(tmp_path, missing):
    paths = {"deck": CASES / "divider_bench.spice", "header": CASES / "header.spice", "netlist": CASES / "divider.spice"}
    paths[missing] = tmp_path / "absent.spice"
    with pytest.raises(twopass.BenchError, match="absent.spice does not exist"):
        twopass.run(paths["deck"], paths["header"], paths["netlist"], tmp_path / "run", "divider")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(twopass.BenchError, match="has no .subckt telescopic_ota"):
        twopass.run(CASES / "divider_bench.spice", CASES / "header.spice", CASES / "divider.spice", tmp_path, "telescopic_ota")


def test_deck_that_prints_nothing_fails(tmp_path):
    with pytest.raises(twopass.BenchError, match="printed no figure"):
        twopass.run(CASES / "no_figure_bench.spice", CASES / "header.spice", CASES / "divider.spice", tmp_path, "divider")


def test_command_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "polesize", "bench", "benches/ac.spice", "--cell", "telescopic_ota"],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 1 and "SIGNOFF_HEADER is not set" in done.stderr


def test_netlist_line_that_ngspice_drops_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(DIVIDER.replace("C0 out__b_4_5t1 vss 1f", "C0 out__b_4_5t1 vss"))
    with pytest.raises(twopass.BenchError, match="not a valid capacitor"):
        twopass.run(CASES / "divider_bench.spice", CASES / "header.spice", garbled, tmp_path / "run", "divider")
