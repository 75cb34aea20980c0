import math

import pytest

from polesize import cli, montecarlo


def write_samples(folder, rows):
    for number, text in rows.items():
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


def log(cm_error, offset):
    return f"noise before\ncm_error_mv = {cm_error}\noffset_mv = {offset}\ncm_drift_mv = 0.1\n"


def test_samples_are_read_in_number_order(tmp_path):
    folder = write_samples(tmp_path, {10: log(3, -1), 2: log(2, 0.5), 1: log(1, 0.25)})
    (tmp_path / "tt_temp_27").mkdir()
    samples, figures = montecarlo.read(folder)
    assert samples == [1, 2, 10]
    assert list(figures["cm_error_mv"]) == [1, 2, 3]
    assert list(figures["offset_mv"]) == [0.25, 0.5, -1]


# 1, 2, 3, 4: mean 2.5, and the sum of squares about it is 5, so sigma is sqrt(5/3) with n - 1
def test_spread_by_hand():
    row = montecarlo.spread([1, 2, 3, 4], [1.0, 2.0, 3.0, 4.0])
    assert row["mean"] == pytest.approx(2.5)
    assert row["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert (row["least"], row["greatest"]) == (1.0, 4.0)
    assert (row["worst"], row["worst_sample"]) == (4.0, 4)


@pytest.mark.parametrize("values, worst, sample", [
    ([-3.0, 2.0, 1.0], -3.0, 7),
    ([3.0, -2.0, 1.0], 3.0, 7),
    ([1.0, 2.0, -3.0], -3.0, 9),
    ([1.0, -2.0, 3.0], 3.0, 9),
], ids=["negative_first", "positive_first", "negative_last", "positive_last"])
def test_worst_is_farthest_from_zero_either_sign_either_order(values, worst, sample):
    row = montecarlo.spread([7, 8, 9], values)
    assert (row["worst"], row["worst_sample"]) == (worst, sample)


def test_one_sample_gives_no_spread():
    with pytest.raises(montecarlo.MonteCarloError, match="two or more"):
        montecarlo.spread([1], [1.0])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="no such folder"):
        montecarlo.read(tmp_path / "absent")


def test_folder_without_samples_fails(tmp_path):
    (tmp_path / "tt_temp_27").mkdir()
    with pytest.raises(montecarlo.MonteCarloError, match="no sample folders"):
        montecarlo.read(tmp_path)


def test_two_sweep_points_of_one_sample_fail(tmp_path):
    (tmp_path / "tt_pre_0.0_sample_1").mkdir()
    (tmp_path / "tt_pre_4.0_sample_1").mkdir()
    with pytest.raises(montecarlo.MonteCarloError, match="sample 1 appears twice"):
        montecarlo.read(tmp_path)


def test_sample_without_log_fails(tmp_path):
    write_samples(tmp_path, {1: log(1, 0)})
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(montecarlo.MonteCarloError, match="no such log"):
        montecarlo.read(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("cm_error_mv = 1\n", "no 'offset_mv = number' line"),
    ("cm_error_mv = 1\noffset_mv = 2\noffset_mv = 2\n", "printed 2 times"),
    ("cm_error_mv = 1\noffset_mv = nan\n", "not a finite number"),
    ("cm_error_mv = 1\noffset_mv = 2,5\n", "not a finite number"),
    ("cm_error_mv = 1\noffset_mv =\n", "not a finite number"),
], ids=["missing", "twice", "nan", "garbled", "empty"])
def test_bad_figure_fails(tmp_path, text, message):
    write_samples(tmp_path, {1: log(1, 0), 2: text})
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.read(tmp_path)


def test_command_writes_table_and_chart(tmp_path, capsys):
    folder = write_samples(tmp_path / "bench", {1: log(28.5, 1.0), 2: log(31.5, -1.0), 3: log(30.0, 0.0)})
    assert cli.main(["mc-report", str(folder), "--out", str(tmp_path / "out")]) == 0
    table = (tmp_path / "out/mdac_mc_spread.md").read_text()
    assert table.startswith("written by polesize mc-report")
    assert "| cm_error_mv | 3 | 30.000 | 1.500 | 28.500 | 31.500 | 31.500 | 2 |" in table
    assert (tmp_path / "out/mdac_mc_histogram.png").stat().st_size > 1000
    assert "mdac_mc_spread.md" in capsys.readouterr().out


def test_command_fails_on_a_bad_sample(tmp_path, capsys):
    folder = write_samples(tmp_path / "bench", {1: log(28.5, 1.0), 2: "cm_error_mv = 1\n"})
    assert cli.main(["mc-report", str(folder), "--out", str(tmp_path / "out")]) == 1
    assert "offset_mv" in capsys.readouterr().err
    assert not (tmp_path / "out/mdac_mc_histogram.png").exists()
