import json
import math

import numpy as np
import pytest

import measure
from model import control, loop, params
from model.plant import Filter, Plant
from tests.test_model_params import CASE


def second_order(zeta, natural_hz, n=16, icp=50e-6, c1=33e-12):
    """A filter of R1 and C1 alone (C2, R3 and C3 negligible) and the Kvco giving zeta, wn."""
    wn = 2 * math.pi * natural_hz
    kvco = n * c1 * wn ** 2 / icp
    r1 = 2 * zeta / (wn * c1)
    return loop.LoopFilter(r1, c1, 1e-19, 1e-3, 1e-19), icp, kvco, n


def textbook(zeta, natural_hz):
    spread = 1 + 2 * zeta ** 2
    bandwidth = natural_hz * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    a = 4 * zeta ** 2
    return bandwidth, 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))


@pytest.mark.parametrize("zeta", [0.5, 0.8])
def test_fast_sampling_gives_the_textbook_bandwidth_and_peaking(zeta):
    # sampled at 1 THz, the loop is the continuous second-order one
    loop_filter, icp, kvco, n = second_order(zeta, 3e6)
    bandwidth, peaking = loop.sampled_response(icp, kvco, n, loop_filter, 1e-12)
    expected, expected_peak = textbook(zeta, 3e6)
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking == pytest.approx(expected_peak, abs=0.01)


def test_doubled_pump_current_moves_the_figures_as_the_equations_say():
    # Icp x 2 raises wn by sqrt 2 and zeta by sqrt 2
    loop_filter, icp, kvco, n = second_order(0.5, 3e6)
    bandwidth, peaking = loop.sampled_response(2 * icp, kvco, n, loop_filter, 1e-12)
    expected, expected_peak = textbook(0.5 * math.sqrt(2), 3e6 * math.sqrt(2))
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking == pytest.approx(expected_peak, abs=0.01)


def test_sampled_open_loop_is_the_sum_of_the_continuous_loop_over_its_aliases():
    table = params.load(CASE)
    loop_filter = loop.LoopFilter.of(table)
    icp, kvco, n, period = 24 * 0.87e-6, 5.7e9, 16, table.t_ref
    freq = np.logspace(5, math.log10(0.5 / period), 40)
    aliases = np.arange(-20000, 20001)
    s = 2j * np.pi * (freq[:, None] + aliases[None, :] / period)
    summed = np.sum(icp * kvco * loop_filter.impedance(s) / (n * s), axis=1)
    assert loop.sampled_open_loop(freq, icp, kvco, n, loop_filter, period) == pytest.approx(summed, rel=1e-6)

    # near f_ref/2 the aliases matter: the continuous loop alone is off by far more
    alone = icp * kvco * loop_filter.impedance(s[-1, 20000]) / (n * s[-1, 20000])
    assert abs(alone / summed[-1] - 1) > 0.5


def test_sampled_response_follows_the_plant_after_a_small_ref_step():
    table = params.load(CASE)
    n, band, code = 16, 8, 24
    errors = loop.step_response(table, n=n, band=band, code=code, step_s=1e-12)
    found = measure.step_response_figures(errors, loop.STEP_AT, table.t_ref)

    # the plant's own gains at its lock point: Kvco its local slope, Icp the smaller of UP and DN
    plant = Plant(table, noise=False)
    vtune = plant.preset_lock(band, n)
    bandwidth, peaking = loop.sampled_response(code * table.pump_gain(vtune), plant.slope(band, vtune), n,
                                               loop.LoopFilter.of(table), table.t_ref)
    assert bandwidth == pytest.approx(found.bandwidth_hz, rel=0.02)
    assert peaking == pytest.approx(found.peaking_db, rel=0.02)
    assert loop.response_at(table, n, code, plant.slope(band, vtune), vtune) == pytest.approx((bandwidth, peaking))

    # half a cycle of delay, as the rows once took it, is well outside
    s = 2j * np.pi * loop.GRID
    gain = loop.open_loop(loop.GRID, code * table.pump_gain(vtune), plant.slope(band, vtune), n,
                          loop.LoopFilter.of(table)) * np.exp(-s * table.t_ref / 2)
    delayed = np.abs(gain / (1 + gain))
    assert loop.corner(loop.GRID, delayed) > 1.05 * found.bandwidth_hz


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
    picked = [case for n in range(12, 25) for case in loop.calibrations(table, n)]
    assert len(result.rows) == sum(len(loop.lock_points(table, band)) for band, _ in picked) * 2
    bandwidths = [row.bandwidth_hz for row in result.rows]
    assert result.bw_min_hz == min(bandwidths) < result.bw_max_hz == max(bandwidths)
    assert result.peaking_db == max(row.peaking_db for row in result.rows)
    low, high = 1 - loop.PUMP_SPREAD, 1 + loop.PUMP_SPREAD
    assert {row.spread for row in result.rows} == {low, high}
    assert result.slowest.spread == low and result.fastest.spread == high


def test_sweep_takes_the_pump_gain_at_each_vtune_point():
    table = params.load(CASE)
    result = loop.sweep(table, ns=[16])
    for row in result.rows:
        assert row.icp_a == pytest.approx(row.code * row.spread * table.pump_gain(row.vtune_v), rel=1e-12)
        assert (row.bandwidth_hz, row.peaking_db) == pytest.approx(
            loop.sampled_response(row.icp_a, row.kvco_hz_v, 16, loop.LoopFilter.of(table), table.t_ref))


@pytest.mark.parametrize("fraction, expected", [(100.0, (99, 100, 101)), (100.25, (100, 101)), (99.999, (99, 100)),
                                                (57.5, (57, 58))])
def test_counts_the_logic_can_hold(fraction, expected):
    assert loop.counts(fraction) == expected


def boundary_table(tmp_path, band, high):
    """The made-up table with the band's VHI frequency set to give high edges in the trim's window at N 16."""
    data = json.loads(CASE.read_text())
    data["band_hz"][band][-1] = high * 16 * data["f_ref_hz"] / control.TRIM_CYCLES
    path = tmp_path / "boundary.json"
    path.write_text(json.dumps(data))
    return params.load(path)


def test_sweep_takes_both_codes_of_a_count_on_a_code_boundary(tmp_path):
    table = params.load(CASE)
    band = control.calibrate_from_table(table, 16).band
    window = control.TRIM_CYCLES / (16 * table.f_ref_hz)
    low = window * table.frequency(band, table.level(control.VLO))
    high = window * table.frequency(band, table.level(control.VHI))

    # the VHI count moved onto an integer, at the last difference that still rounds to the code above
    start = math.floor(high) - math.floor(low)
    dcount = next(d for d in range(start, start + 40) if control.trim_code(d) != control.trim_code(d + 1))
    table = boundary_table(tmp_path, band, math.floor(low) + dcount)
    floor = control.calibrate_from_table(table, 16)
    assert floor.band == band and floor.code == control.trim_code(dcount)

    codes = {row.code for row in loop.sweep(table, ns=[16]).rows if row.band == band}
    assert {control.trim_code(dcount), control.trim_code(dcount + 1)} <= codes
    assert codes <= {control.trim_code(d) for d in range(dcount - 2, dcount + 2)}


def test_calibrations_take_both_bands_where_the_counts_tie_within_one():
    table = params.load(CASE)
    assert loop.calibrations(table, 16) == [(8, 24), (9, 25)]
    for n in range(12, 25):
        count = control.table_count(table, n)
        chosen = control.calibrate_from_table(table, n)
        bands = {band for band, _ in loop.calibrations(table, n)}
        assert chosen.band in bands
        distance = [abs(count((b, control.VMID, control.BAND_CYCLES)) - control.TARGET) for b in (chosen.band, chosen.band + 1)]
        if abs(distance[0] - distance[1]) > 2:
            assert len(bands) == 1


def test_lock_interval_takes_each_end_from_its_own_neighbour(tmp_path):
    data = json.loads(CASE.read_text())
    vtune = np.array(data["vtune_v"])
    middle = len(vtune) // 2
    # band 5 straight at 2 GHz/V through 4 GHz; band 4 300 MHz over it and band 6 100 MHz under it
    for band, offset in ((4, 0.3e9), (5, 0.0), (6, -0.1e9)):
        data["band_hz"][band] = (4e9 + offset + 2e9 * (vtune - vtune[middle])).tolist()
    path = tmp_path / "straight.json"
    path.write_text(json.dumps(data))
    table = params.load(path)
    count = 4e9 / control.TARGET
    low, high = loop.lock_interval(table, 5)
    assert low == pytest.approx(vtune[middle] - (50e6 + count) / 2e9, abs=1e-9)
    assert high == pytest.approx(vtune[middle] + (150e6 + count) / 2e9, abs=1e-9)
    points = loop.lock_points(table, 5)
    assert points[0] == low and points[-1] == high
    assert all(low < v < high for v in points[1:-1]) and vtune[middle] in points


def test_every_lock_point_the_logic_can_reach_lies_in_its_band_interval():
    table = params.load(CASE)
    for n in range(12, 25):
        for band, _ in loop.calibrations(table, n):
            low, high = loop.lock_interval(table, band)
            assert low <= table.vtune_at(band, n * table.f_ref_hz) <= high


def test_sweep_stays_inside_the_lock_interval():
    table = params.load(CASE)
    for row in loop.sweep(table, ns=[12, 16, 24]).rows:
        low, high = loop.lock_interval(table, row.band)
        assert low <= row.vtune_v <= high
        assert row.kvco_hz_v == pytest.approx(table.gain(row.band, row.vtune_v))
