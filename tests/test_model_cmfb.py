import math
import re
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from polesize import spice
from polesize.models import ModelError, cmfb

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "doc/models/cmfb_sc.spice"
C1 = 50e-15
C2 = 200e-15


def test_derivation_gives_the_level_shift_the_fraction_kept_and_the_replica_error():
    made = cmfb.derivation()
    c1, c2 = sp.symbols("c1 c2", positive=True)
    assert sp.simplify(made.kept - c2 / (c1 + c2)) == 0
    v_need, v_cmref = sp.symbols("v_need v_cmref", real=True)
    assert sp.simplify(made.settled_error_limit - (v_need - v_cmref)) == 0


def test_level_shift_by_hand():
    # vcm = (1.25 + 0.85)/2 = 1.05, so vb = 1.05 - 0.45 = 0.60
    assert cmfb.level_shift(1.25, 0.85, 0.45) == pytest.approx(0.60, abs=1e-12)
    assert cmfb.level_shift(0.85, 1.25, 0.45) == pytest.approx(0.60, abs=1e-12)
    assert cmfb.level_shift(1.0, 1.0, -0.2) == pytest.approx(1.2, abs=1e-12)


def test_fraction_kept_by_hand():
    # 200/(50 + 200) = 0.8 and 500/(50 + 500) = 10/11 = 0.90909
    assert cmfb.kept(C1, C2) == pytest.approx(0.8, rel=1e-12)
    assert cmfb.kept(C1, 10 * C1) == pytest.approx(10 / 11, rel=1e-12)
    assert cmfb.kept(C2, C1) == pytest.approx(0.2, rel=1e-12)


def test_error_after_by_hand():
    # 50 mV * 0.8**3 = 50 * 0.512 = 25.6 mV
    assert cmfb.error_after(0.05, C1, C2, 3) == pytest.approx(0.0256, rel=1e-12)
    assert cmfb.error_after(-0.05, C1, C2, 0) == pytest.approx(-0.05, rel=1e-12)
    assert cmfb.error_after(0.05, C1, C2, [1, 2]) == pytest.approx([0.04, 0.032], rel=1e-12)


def test_refreshes_and_periods_for_the_review_case():
    # 0.8**n * 50 mV <= 1 mV asks n >= ln 50 / ln 1.25 = 3.912 / 0.2231 = 17.53, so 18 refreshes in 9 periods
    assert cmfb.refreshes_to_settle(0.05, 1e-3, C1, C2) == 18
    assert cmfb.periods_to_settle(0.05, 1e-3, C1, C2) == 9
    # at C2 = 10·C1: ln 50 / ln 1.1 = 3.912 / 0.09531 = 41.05, so 42 refreshes in 21 periods
    assert cmfb.refreshes_to_settle(0.05, 1e-3, C1, 10 * C1) == 42
    assert cmfb.periods_to_settle(0.05, 1e-3, C1, 10 * C1) == 21


def test_read_error_after_a_preset_matches_the_review_table():
    # 50 mV * (1 - 0.8**n) for n = 1, 2, 3 is 10.0, 18.0 and 24.4 mV below vcm when the replica sits high
    read = cmfb.read_error(cmfb.settled_error(0.60, 0.65), C1, C2, [1, 2, 3])
    assert read * 1e3 == pytest.approx([-10.0, -18.0, -24.4], rel=1e-9)


def test_count_just_inside_and_just_past_the_bound():
    bound = 0.05 * 0.8**18
    assert cmfb.refreshes_to_settle(0.05, bound * (1 + 1e-9), C1, C2) == 18
    assert cmfb.refreshes_to_settle(0.05, bound * (1 - 1e-9), C1, C2) == 19


def test_count_is_zero_at_the_bound_and_one_just_above():
    assert cmfb.refreshes_to_settle(1e-3, 1e-3, C1, C2) == 0
    assert cmfb.refreshes_to_settle(1e-3 * (1 + 1e-9), 1e-3, C1, C2) == 1
    assert cmfb.refreshes_to_settle(0.0, 1e-3, C1, C2) == 0
    assert cmfb.periods_to_settle(1e-3 * (1 + 1e-9), 1e-3, C1, C2) == 1


def test_count_ignores_the_sign_of_the_error():
    assert cmfb.refreshes_to_settle(-0.05, 1e-3, C1, C2) == 18


def test_counts_of_unequal_errors_in_both_orders():
    # 0.8**n * 20 mV <= 1 mV asks n >= ln 20 / ln 1.25 = 2.996 / 0.2231 = 13.43, so 14
    assert list(cmfb.refreshes_to_settle([0.05, 0.02], 1e-3, C1, C2)) == [18, 14]
    assert list(cmfb.refreshes_to_settle([0.02, 0.05], 1e-3, C1, C2)) == [14, 18]
    assert list(cmfb.periods_to_settle([0.05, 0.02], 1e-3, C1, C2)) == [9, 7]


def test_periods_round_an_odd_count_up():
    assert cmfb.refreshes_to_settle(0.05, 0.05 * 0.8**17, C1, C2) == 17
    assert cmfb.periods_to_settle(0.05, 0.05 * 0.8**17, C1, C2) == 9
    assert cmfb.periods_to_settle(0.05, 0.05 * 0.8**19, C1, C2) == 10


def test_settled_error_by_hand():
    # replica 50 mV above the level MP needs: -50 mV, and 1000/1001 of it at a common-mode gain of 1000
    assert cmfb.settled_error(0.60, 0.65) == pytest.approx(-0.05, rel=1e-12)
    assert cmfb.settled_error(0.65, 0.60) == pytest.approx(0.05, rel=1e-12)
    assert cmfb.settled_error(0.60, 0.65, 1000.0) == pytest.approx(-0.05 * 1000 / 1001, rel=1e-12)
    assert cmfb.settled_error(0.60, 0.65, [1.0, math.inf]) == pytest.approx([-0.025, -0.05], rel=1e-12)


def test_settled_error_tends_to_the_replica_error():
    gains = np.array([10.0, 1e3, 1e6])
    errors = cmfb.settled_error(0.60, 0.65, gains)
    assert np.all(np.diff(np.abs(errors)) > 0)
    assert errors[-1] == pytest.approx(-0.05, rel=1e-5)


@pytest.mark.parametrize("name, call", [
    ("c1", lambda: cmfb.error_after(0.05, float("nan"), C2, 1)),
    ("c1", lambda: cmfb.error_after(0.05, -C1, C2, 1)),
    ("c2", lambda: cmfb.error_after(0.05, C1, 0.0, 1)),
    ("c2", lambda: cmfb.kept(C1, "200f")),
    ("initial_error", lambda: cmfb.error_after(float("nan"), C1, C2, 1)),
    ("initial_error", lambda: cmfb.refreshes_to_settle([], 1e-3, C1, C2)),
    ("refreshes", lambda: cmfb.error_after(0.05, C1, C2, -1)),
    ("refreshes", lambda: cmfb.read_error(-0.05, C1, C2, 1.5)),
    ("refreshes", lambda: cmfb.read_error(-0.05, C1, C2, None)),
    ("within", lambda: cmfb.refreshes_to_settle(0.05, 0.0, C1, C2)),
    ("within", lambda: cmfb.periods_to_settle(0.05, -1e-3, C1, C2)),
    ("within", lambda: cmfb.refreshes_to_settle(0.05, "1m", C1, C2)),
    ("v_op", lambda: cmfb.level_shift(float("inf"), 1.0, 0.4)),
    ("v_dc", lambda: cmfb.level_shift(1.0, 1.0, None)),
    ("settled", lambda: cmfb.read_error("x", C1, C2, 1)),
    ("v_need", lambda: cmfb.settled_error(float("nan"), 0.6)),
    ("v_cmref", lambda: cmfb.settled_error(0.6, "0.65")),
    ("cm_gain", lambda: cmfb.settled_error(0.6, 0.65, 0.0)),
    ("cm_gain", lambda: cmfb.settled_error(0.6, 0.65, -10.0)),
    ("cm_gain", lambda: cmfb.settled_error(0.6, 0.65, float("nan"))),
    ("cm_gain", lambda: cmfb.settled_error(0.6, 0.65, "inf")),
    ("cm_gain", lambda: cmfb.settled_error(0.6, 0.65, [])),
])
def test_bad_input_fails_with_its_name(name, call):
    with pytest.raises(ModelError, match=name):
        call()


def test_c1_too_small_to_move_c2_fails():
    with pytest.raises(ModelError, match="too small"):
        cmfb.refreshes_to_settle(0.05, 1e-3, 1e-30, 1e-12)


def simulate(folder, c1, c2, replica_error):
    text = DECK.read_text()
    text, found = re.subn(r"(?m)^\.param c1=\S+ c2=\S+ replica_error=\S+$",
                          f".param c1={c1:g} c2={c2:g} replica_error={replica_error:g}", text)
    assert found == 1
    output = spice.execute(text, folder, "cmfb_sc", timeout_s=30)
    reads = {int(n): float(value) * 1e-3 for n, value in re.findall(r"(?m)^refresh (\d+) error_mv = (\S+)$", output)}
    assert sorted(reads) == list(range(1, len(reads) + 1)) and len(reads) >= 100
    return reads


def settling_count(reads, settled, within):
    count = max(reads)
    while count > 1 and abs(reads[count - 1] - settled) <= within:
        count -= 1
    return count


def test_deck_names_its_run_command():
    assert DECK.read_text().split("\n")[1].startswith("* run: ")


@pytest.mark.parametrize("ratio", [4, 10])
def test_model_against_the_switched_capacitor_simulation(tmp_path, ratio):
    c2 = ratio * C1
    reads = simulate(tmp_path / f"ratio_{ratio}", C1, c2, 0.05)
    settled = reads[max(reads)]
    expected_settled = cmfb.settled_error(0.60, 0.65)
    count = settling_count(reads, settled, 1e-3)
    expected_count = cmfb.refreshes_to_settle(expected_settled, 1e-3, C1, c2)

    print(f"\nC2 = {ratio}·C1: settled {settled * 1e3:.4f} mV (model {expected_settled * 1e3:.4f} mV), "
          f"{count} refreshes to 1 mV (model {expected_count})")
    for refresh in range(1, 6):
        model = cmfb.read_error(expected_settled, C1, c2, refresh)
        print(f"  refresh {refresh}: {reads[refresh] * 1e3:.4f} mV (model {model * 1e3:.4f} mV)")
        assert reads[refresh] == pytest.approx(model, rel=0.10)
    assert settled == pytest.approx(expected_settled, rel=0.10)
    assert count == pytest.approx(expected_count, rel=0.10)
