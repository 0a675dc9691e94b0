import math

import numpy as np
import pytest

from model import loop, params
from model.plant import Filter
from tests.test_model_params import CASE


def second_order(zeta, natural_hz, n=16, icp=50e-6, c1=33e-12):
    """A filter of R1 and C1 alone (C2, R3 and C3 negligible) and the Kvco giving zeta, wn."""
    wn = 2 * math.pi * natural_hz
    kvco = n * c1 * wn ** 2 / icp
    r1 = 2 * zeta / (wn * c1)
    return loop.LoopFilter(r1, c1, 1e-19, 1e-3, 1e-19), icp, kvco, n


@pytest.mark.parametrize("zeta", [0.5, 0.8])
def test_second_order_limit_gives_the_textbook_bandwidth_and_peaking(zeta):
    natural = 3e6
    loop_filter, icp, kvco, n = second_order(zeta, natural)
    bandwidth, peaking = loop.bandwidth_and_peaking(icp, kvco, n, loop_filter, 1e-15)

    spread = 1 + 2 * zeta ** 2
    expected = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    a = 4 * zeta ** 2
    expected_peak = 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))
    assert float(bandwidth) == pytest.approx(expected, rel=2e-3)
    assert float(peaking) == pytest.approx(expected_peak, abs=0.01)


def test_half_cycle_delay_adds_peaking():
    loop_filter, icp, kvco, n = second_order(0.7, 3e6)
    _, without = loop.bandwidth_and_peaking(icp, kvco, n, loop_filter, 1e-15)
    _, with_delay = loop.bandwidth_and_peaking(icp, kvco, n, loop_filter, 4e-9)
    assert with_delay > without + 0.1


@pytest.mark.parametrize("current", [20e-6, -35e-6])
def test_filter_step_matches_the_r1_c1_c2_network(current):
    r1, c1, c2 = 4.9e3, 33e-12, 0.95e-12
    network = Filter(r1, c1, c2, 1e3, 1e-18)
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    start = np.array([0.35, 0.35, 0.35])
    for t in (0.5e-9, 4e-9, 40e-9):
        state, integral = network.step(start, current, t)
        rise = current * t / total + current * r1 * c1 ** 2 / total ** 2 * (1 - math.exp(-t / tau))
        area = current * t ** 2 / (2 * total) + current * r1 * c1 ** 2 / total ** 2 * (t - tau * (1 - math.exp(-t / tau)))
        assert state[0] - 0.35 == pytest.approx(rise, rel=1e-6)
        assert integral - 0.35 * t == pytest.approx(area, rel=1e-4)

    # ten short steps land where one long one does
    state = start
    for _ in range(10):
        state, _ = network.step(state, current, 0.4e-9)
    assert state == pytest.approx(network.step(start, current, 4e-9)[0], rel=1e-9)


def decay(step_at, final, step, response):
    before = [final] * step_at
    return np.array(before + [final - step * y for y in response])


def test_step_figures_of_a_damped_sine():
    k = np.arange(600)
    response = np.exp(-k / 25) * np.cos(2 * math.pi * k / 40)
    errors = decay(4, -2e-12, 50e-12, response)
    figures = loop.step_figures(errors, 4, 4e-9)
    assert figures.overshoot_pct == pytest.approx(-np.min(response) * 100, rel=1e-6)
    assert figures.final_s == pytest.approx(-2e-12, abs=1e-14)

    # the last swing outside 5%, interpolated on |response|
    outside = np.nonzero(np.abs(response) > 0.05)[0][-1]
    a, b = abs(response[outside]), abs(response[outside + 1])
    assert figures.settling_s == pytest.approx((outside + (a - 0.05) / (a - b)) * 4e-9, rel=1e-9)


def test_step_figures_of_a_plain_exponential():
    k = np.arange(700)
    errors = decay(2, 1e-12, -30e-12, np.exp(-k / 20))
    figures = loop.step_figures(errors, 2, 4e-9)
    assert figures.overshoot_pct == pytest.approx(0, abs=1e-9)
    assert figures.settling_s == pytest.approx(20 * math.log(20) * 4e-9, abs=0.01 * 4e-9)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_step_figures_take_the_largest_swing_and_the_last_exit(order):
    first, second = order
    response = np.zeros(120)
    response[0] = 1.0
    response[10] = -first
    response[30] = -second
    errors = decay(4, 0.0, 50e-12, response)
    figures = loop.step_figures(errors, 4, 1.0)
    assert figures.overshoot_pct == pytest.approx(30)
    assert figures.settling_s == pytest.approx(30 + (second - 0.05) / second)


def test_step_figures_fail_on_garbled_input():
    good = decay(4, 0.0, 50e-12, np.exp(-np.arange(100) / 10))
    with pytest.raises(ValueError):
        loop.step_figures(good[:10], 4, 4e-9)
    garbled = good.copy()
    garbled[50] = np.nan
    with pytest.raises(ValueError):
        loop.step_figures(garbled, 4, 4e-9)
    with pytest.raises(ValueError):
        loop.step_figures(np.zeros(100), 4, 4e-9)
    unsettled = decay(4, 0.0, 50e-12, np.cos(np.arange(100)))
    with pytest.raises(ValueError):
        loop.step_figures(unsettled, 4, 4e-9)


@pytest.mark.parametrize("model, transistors, expected", [(12, 10, 20), (8, 10, 20), (10, 8, 25)])
def test_difference_is_taken_against_the_transistors(model, transistors, expected):
    assert loop.difference_pct(model, transistors) == pytest.approx(expected)


def test_difference_against_zero_fails():
    with pytest.raises(ValueError):
        loop.difference_pct(1.0, 0.0)


def test_step_response_starts_in_lock_and_takes_the_step_back():
    table = params.load(CASE)
    errors = loop.step_response(table)
    assert errors[:4] == pytest.approx([table.static_error_s] * 4, abs=1e-15)
    assert errors[4] == pytest.approx(table.static_error_s - 50e-12, abs=0.05e-12)

    # the loop pulls FB later, back to the static error
    assert errors[5] > errors[4]
    assert errors[-1] == pytest.approx(table.static_error_s, abs=1e-12)
    figures = loop.step_figures(errors, 4, table.t_ref)
    assert 0 < figures.overshoot_pct < 40
    assert 50e-9 < figures.settling_s < 400e-9


def test_sweep_reports_the_worst_rows():
    table = params.load(CASE)
    result = loop.sweep(table)
    bandwidths = [row[5] for row in result.rows]
    assert len(result.rows) == 13 * 7
    assert result.bw_min_hz == min(bandwidths) < result.bw_max_hz == max(bandwidths)
    assert result.peaking_db == max(row[6] for row in result.rows)
