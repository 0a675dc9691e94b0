import dataclasses

import numpy as np
import pytest

from model import control, lockloss, params
from tests.test_model_noise import TYPICAL


def test_static_error_sits_the_margin_inside_each_edge():
    table = params.load(TYPICAL)
    check = lockloss.false_losses(table, cycles=2 ** 12, seeds={"high": (1,), "low": (2,)})
    assert check.word == 23
    high, low = check.runs
    assert high.static_s == pytest.approx(check.hi_s - 10e-12)
    assert low.static_s == pytest.approx(check.lo_s + 10e-12)
    assert check.lo_s < 0 < check.hi_s


def test_check_counts_losses_with_the_error_at_the_edge():
    # half the cycles miss: lock drops soon on either side and seldom comes back
    table = params.load(TYPICAL)
    check = lockloss.false_losses(table, margin=0.0, cycles=2 ** 14, seeds={"high": (1,), "low": (2,)})
    for run in check.runs:
        assert 0.4 < run.misses / 2 ** 14 < 0.6
        assert run.longest >= control.LOSS_RUN
        assert run.events >= 1
    assert check.events == sum(run.events for run in check.runs)


def test_window_word_is_the_narrowest_the_search_can_end_on():
    table = params.load(TYPICAL.parent / "ff.json")
    lo, hi = table.window(lockloss.window_word(table))
    for word in (44, 45):
        assert hi - lo <= table.window(word)[1] - table.window(word)[0]


def test_window_narrower_than_both_margins_fails():
    table = params.load(TYPICAL)
    narrow = dataclasses.replace(table, window_lo_s=np.full(len(table.window_trim), -8e-12),
                                 window_hi_s=np.full(len(table.window_trim), 8e-12))
    with pytest.raises(ValueError, match="narrower"):
        lockloss.false_losses(narrow, cycles=2 ** 10)


def test_longest_run():
    assert lockloss.longest_run([False, True, True, False, True, True, True]) == 3
    assert lockloss.longest_run([False, False]) == 0
