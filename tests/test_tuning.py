"""Tuning-curve plots from the osc bench's tuning table."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, tuning

CASE = Path(__file__).resolve().parent / "cases" / "tuning.csv"


def edited(tmp_path, change):
    path = tmp_path / "tuning.csv"
    path.write_text(change(CASE.read_text()))
    return path


def test_known_table_reads_back():
    tune, table = tuning.read_table(CASE)
    assert tune[0] == pytest.approx(0.175) and tune[-1] == pytest.approx(0.525) and len(tune) == 7
    assert tuning.supply(tune) == pytest.approx(0.7)
    assert table.shape == (16, 7)
    # band 0 fastest, each band rising with VTUNE, and only band 6 on every point
    assert table[0, 3] == pytest.approx(6.84689) and table[15, 3] == pytest.approx(2.53322)
    assert np.all(np.diff(table[:, 3]) < 0)
    assert table[0, 0] < table[0, 3] < table[0, 6]
    assert [int(np.isfinite(row).sum()) for row in table] == [3] * 6 + [7] + [3] * 9


def test_plot_is_a_small_png(tmp_path):
    tune, table = tuning.read_table(CASE)
    path = tuning.plot(tune, table, "tt", "test run", tmp_path / "tuning_tt.png")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 120_000


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("columns VTUNE", "columns"), "VTUNE columns"),
    (lambda text: text.replace("5.45377,", "5.45x77,"), "not a row of numbers"),
    (lambda text: text.replace("5.45377,nan,", "5.45377,"), "6 values for 7"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "15 bands"),
    (lambda text: text.replace("0.2333 0.2917", "0.2917 0.2333"), "do not rise"),
    (lambda text: text.replace("5.45377,nan,nan,6.84689", "nan,nan,nan,nan"), "fewer than two"),
    (lambda text: text.replace("2.02158", "-2.02158"), "at or below zero"),
])
def test_garbled_table_fails(tmp_path, change, words):
    with pytest.raises(MeasurementError, match=words):
        tuning.read_table(edited(tmp_path, change))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no tuning table"):
        tuning.read_table(tmp_path / "tuning.csv")


def test_main_fails_without_a_run_at_the_corner(tmp_path, capsys):
    assert tuning.main([str(tmp_path), "--commit", "abc1234", "--out", str(tmp_path)]) == 1
    assert "0 osc runs at tt" in capsys.readouterr().err
