import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc
from measure import MeasurementError


def edges_with_step(settled_at, final_ghz, slow_pct, stop):
    """Edges of a clock running slow_pct below final until settled_at, then at final."""
    edges, now = [], 0.0
    while now < stop:
        ghz = final_ghz * (1 - slow_pct / 100) if now < settled_at else final_ghz
        now += 1 / (ghz * 1e9)
        edges.append(now)
    return np.array(edges)


def test_settle_time_finds_the_step():
    edges = edges_with_step(50e-9, 4.0, 5.0, 200e-9)
    found = osc.settle_time(edges, 0.0, 4.0)
    assert 50e-9 <= found <= 50e-9 + (osc.CYCLES + 1) / 4e9


def test_settle_time_fails_when_never_settled():
    edges = edges_with_step(1.0, 4.0, 5.0, 200e-9)
    with pytest.raises(MeasurementError):
        osc.settle_time(edges, 0.0, 4.0)


def test_margins_pick_the_worst_pair_in_either_order():
    tune = np.linspace(0, 1, osc.POINTS)
    table = np.array([6.0 / (1 + 0.1 * band) * (1 + 0.25 * (tune - 0.5)) for band in range(osc.BANDS)])
    overlap, reach = osc.margins(table)
    squeezed = table.copy()
    squeezed[3] *= 1.04
    worse_overlap, worse_reach = osc.margins(squeezed)
    assert worse_overlap < overlap and worse_reach < reach
    flipped = table.copy()
    flipped[3] *= 0.96
    assert osc.margins(flipped)[0] < overlap


def ideal_table(fastest=7.0, step=0.1, span=0.2):
    tune = np.linspace(-0.5, 0.5, osc.POINTS)
    return np.array([fastest / (1 + step * band) * (1 + span * tune) for band in range(osc.BANDS)])


def test_search_settles_on_the_nearest_band():
    mid = ideal_table()[:, osc.POINTS // 2]
    for target in (4.0, 5.3, 3.1):
        assert osc.searched_band(lambda b: mid[b], target) == int(np.argmin(np.abs(mid - target)))


def test_search_takes_band_0_above_every_band():
    mid = ideal_table()[:, osc.POINTS // 2]
    assert osc.searched_band(lambda b: mid[b], 9.0) == 0
    assert osc.searched_band(lambda b: mid[b], 1.0) == 15


def test_codes_follow_the_fractional_gain():
    # spans whose codes sit inside 15..60 with the unit current of 0.9 uA
    narrow = osc.trim_codes(ideal_table(span=0.25))
    wide = osc.trim_codes(ideal_table(span=0.5))
    for n in osc.DIVIDES:
        assert narrow[n][1] > 1.7 * wide[n][1]


def test_a_clipped_code_is_counted_and_its_wanted_value_kept():
    codes = osc.trim_codes(ideal_table(span=0.02))
    assert all(code > osc.CODE_MAX for _, code in codes.values())
    least, greatest, clipped = osc.code_figures(codes)
    assert clipped == len(osc.DIVIDES) and least > osc.CODE_MAX and greatest >= least
    for mixed in ({12: (3, 20), 13: (3, 61), 14: (2, 41)}, {14: (2, 41), 13: (3, 61), 12: (3, 20)}):
        assert osc.code_figures(mixed) == (20, 61, 1)
    assert osc.code_figures({12: (3, 14), 13: (2, 60)}) == (14, 60, 1)
    assert osc.code_figures({12: (3, 41), 13: (2, 15)}) == (15, 41, 0)
    assert osc.code_figures({12: (3, None), 13: (2, 30)}) == (30, 30, 1)
    with pytest.raises(MeasurementError):
        osc.code_figures({12: (3, None), 13: (2, None)})


def test_stepped_pwl_holds_each_level():
    text = osc.pwl([0.0, 1e-9, 2e-9], [0.1, 0.5, 0.3])
    pairs = [float(word) for word in text[4:-1].split()]
    times, levels = pairs[0::2], pairs[1::2]
    assert np.interp(0.9e-9, times, levels) == pytest.approx(0.1)
    assert np.interp(1.5e-9, times, levels) == pytest.approx(0.5)
    assert np.interp(3e-9, times, levels) == pytest.approx(0.3)


def test_a_retry_lengthens_every_hold_the_first_too():
    guesses = [7.0, 6.0, 4.5, 2.5]
    once, twice = osc.holds(guesses), osc.holds(guesses, 2)
    assert once[0] == pytest.approx(osc.FIRST_NS * 1e-9)
    assert twice == pytest.approx([2 * hold for hold in once])


def test_a_larger_jump_waits_longer():
    small, large = osc.holds([4.0, 4.1, 5.5])[1:]
    assert small == pytest.approx(osc.HOLD_NS * 1e-9)
    assert large > small
    rising, falling = osc.holds([4.0, 6.0])[1], osc.holds([6.0, 4.0])[1]
    assert rising > osc.HOLD_NS * 1e-9 and falling > osc.HOLD_NS * 1e-9


def test_schedule_allows_two_windows_at_the_guessed_rate():
    guesses = [5.0, 4.0]
    starts, stop = osc.schedule(guesses)
    first = osc.holds(guesses)[0] + (2 * osc.CYCLES + osc.SPARE_CYCLES) / 5e9
    assert starts == pytest.approx([0.0, first])
    assert stop - starts[1] > osc.holds(guesses)[1] + 2 * osc.CYCLES / 4e9


def test_three_point_bands_give_the_range_figures():
    table = ideal_table()
    sparse = np.full_like(table, np.nan)
    for point in osc.EDGE_POINTS:
        sparse[:, point] = table[:, point]
    assert osc.margins(sparse) == pytest.approx(osc.margins(table))
    assert osc.trim_codes(sparse) == osc.trim_codes(table)


def test_nearest_band_in_either_order():
    table = ideal_table()
    mid = table[:, osc.POINTS // 2]
    below, above = int(np.nonzero(mid < osc.TARGET_GHZ)[0][0]), int(np.nonzero(mid >= osc.TARGET_GHZ)[0][-1])
    expected = min((below, above), key=lambda band: abs(mid[band] - osc.TARGET_GHZ))
    assert osc.nearest_band(table) == expected
    table[:, 0] = np.nan
    assert osc.nearest_band(table) == expected


def test_a_band_switch_waits_longer():
    guesses = [5.0, 5.0, 5.0]
    same, switched = osc.holds(guesses, bands=[3, 3, 3]), osc.holds(guesses, bands=[3, 3, 4])
    assert switched[1] == same[1]
    assert switched[2] == pytest.approx(osc.BAND_NS * 1e-9) and switched[2] > same[2]


def clock_edges(ghz_before, ghz_after, switch, stop, first=0.013e-9):
    edges, now = [], first
    while now < stop:
        edges.append(now)
        now += 1 / ((ghz_before if now < switch else ghz_after) * 1e9)
    return np.array(edges)


def test_windows_count_whole_periods_after_the_hold():
    edges = clock_edges(5.0, 5.0, 1.0, 3e-9)
    ghz, span = osc.windows(edges, 1.0e-9, 3e-9, "test")
    assert ghz == pytest.approx(5.0, rel=1e-9)
    # the hold ends on an edge: the windows start at the next one, a whole period on
    begin = edges[4]
    _, (start, stop) = osc.windows(edges, begin, 3e-9, "test")
    assert start == pytest.approx(begin + 0.2e-9) and stop - start == pytest.approx(2 * osc.CYCLES * 0.2e-9)


def test_windows_fail_when_the_state_ends_first_and_give_the_period_seen():
    edges = clock_edges(5.0, 5.0, 1.0, 3e-9)
    with pytest.raises(osc.NotSettled) as short:
        osc.windows(edges, 1.0e-9, 1.0e-9 + 3.5 * 0.2e-9, "test")
    assert short.value.period == pytest.approx(0.2e-9)
    assert short.value.short
    with pytest.raises(osc.NotSettled) as empty:
        osc.windows(edges, 1.0e-9, 1.1e-9, "test")
    assert empty.value.period is None


@pytest.mark.parametrize("before, after", [(5.0, 5.1), (5.1, 5.0)])
def test_windows_fail_on_a_ring_still_moving_either_way(before, after):
    edges = clock_edges(before, after, 1.0e-9 + 2.5 * 0.2e-9, 3e-9)
    with pytest.raises(osc.NotSettled) as moving:
        osc.windows(edges, 1.0e-9, 3e-9, "test")
    assert not moving.value.short


def test_a_state_alone_is_sized_under_the_rate_it_showed():
    seen = osc.NotSettled("short", 1 / 4.0e9)
    assert osc.alone_guess(seen, 6.0) == pytest.approx(osc.SEED_GUESS * 4.0)
    assert osc.alone_guess(seen, 3.0) == pytest.approx(3.0)
    assert osc.alone_guess(osc.NotSettled("no edges"), 6.0) == pytest.approx(osc.SEED_GUESS * 6.0)


def test_mean_over_a_span_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 2.0, 3.0])
    assert osc.mean_over(time, value, (0.5, 2.5)) == pytest.approx(1.5)
    assert osc.mean_over(time, np.array([1.0, 1.0, 3.0, 3.0]), (1.0, 2.0)) == pytest.approx(2.0)


def test_waveform_drops_a_repeated_time_point_and_fails_on_garbled_files(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(ck) i(vosc)\n0 0 1\n1e-12 0.1 1\n1e-12 0.2 1\n2e-12 0.3 1\n")
    data = osc.waveform(path, ["v(ck)", "i(vosc)"])
    assert data["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert data["v(ck)"] == pytest.approx([0, 0.2, 0.3])
    path.write_text("time v(ck)\n0 0\n2e-12 0.1\n1e-12 0.2\n")
    with pytest.raises(MeasurementError):
        osc.waveform(path, ["v(ck)"])
    path.write_text("time v(ck)\n0 0\n1e-12 0.1\n")
    with pytest.raises(MeasurementError):
        osc.waveform(path, ["v(ck)", "i(vosc)"])


def test_a_state_alone_that_ran_short_is_resized_and_one_still_moving_waits_longer():
    short = osc.NotSettled("short", 1 / 4.0e9, short=True)
    assert osc.retry_alone(short, 6.0, 1) == (1, pytest.approx(osc.SEED_GUESS * 4.0))
    moving = osc.NotSettled("moving", 1 / 4.0e9)
    assert osc.retry_alone(moving, 3.0, 2) == (4, 3.0)


def test_lock_interval_of_the_gain_ratio_takes_each_neighbour_on_its_side():
    vdd = 0.7
    tune = np.asarray(osc.tune_points(vdd))
    centre = osc.POINTS // 2
    table = np.array([[6.0 - 0.25 * band + 2.0 * (v - tune[centre]) for v in tune] for band in range(osc.BANDS)])
    # band 5 at 4 GHz, band 4 300 MHz over it, band 6 100 MHz under it, every band at 2 GHz/V
    table[4] = 4.3 + 2.0 * (tune - tune[centre])
    table[5] = 4.0 + 2.0 * (tune - tune[centre])
    table[6] = 3.9 + 2.0 * (tune - tune[centre])
    kvco, ratio, (low, high) = osc.gains(table, vdd, 5)
    count = 4.0 * osc.COUNT_PCT / 100
    assert kvco == pytest.approx(2.0)
    assert ratio == pytest.approx(1.0)
    assert low == pytest.approx(tune[centre] - (0.05 + count) / 2.0)
    assert high == pytest.approx(tune[centre] + (0.15 + count) / 2.0)


CASES = Path(__file__).resolve().parent / "cases"


def clock(segments):
    """Rising edges of a clock whose frequency (GHz) holds until each segment's end (s)."""
    edges, now, phase = [], 0.0, 0.0
    for until, ghz in segments:
        while True:
            step = (1.0 - phase) / (ghz * 1e9)
            if now + step > until:
                phase += (until - now) * ghz * 1e9
                now = until
                break
            now += step
            phase = 0.0
            edges.append(now)
    return np.array(edges)


def test_count_window_is_the_first_band_count():
    begin, end = osc.count_window(1e-6)
    assert begin == pytest.approx(1e-6 + 64e-9, abs=1e-15)
    assert end == pytest.approx(1e-6 + 320e-9, abs=1e-15)


def test_mean_frequency_over_the_count_window():
    ring_on = 10e-9
    begin, end = osc.count_window(ring_on)
    middle = (begin + end) / 2
    edges = clock([(begin, 4.4), (middle, 4.0), (end, 4.2), (end + 20e-9, 3.6)])
    assert osc.mean_frequency(edges, begin, end) == pytest.approx(4.1, rel=2e-5)

    # a window a reference cycle early or late takes in the other rates
    early = osc.mean_frequency(edges, begin - 4e-9, end - 4e-9)
    late = osc.mean_frequency(edges, begin + 4e-9, end + 4e-9)
    assert early > 4.1 * 1.0005 and late < 4.1 * 0.9995


def test_mean_frequency_needs_edges_across_the_window():
    edges = clock([(100e-9, 4.0)])
    with pytest.raises(MeasurementError):
        osc.mean_frequency(edges, 50e-9, 120e-9)
    with pytest.raises(MeasurementError):
        osc.mean_frequency(edges[::-1], 10e-9, 50e-9)
    with pytest.raises(MeasurementError):
        osc.mean_frequency(edges, 10e-9, 11e-9)
    with pytest.raises(MeasurementError):
        osc.mean_frequency(edges, 50e-9, 10e-9)


def test_start_error_sign_and_size():
    assert osc.start_error_pct(3.96, 4.0) == pytest.approx(-1.0)
    assert osc.start_error_pct(4.04, 4.0) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        osc.start_error_pct(float("nan"), 4.0)


# the state file's format as ngspice writes it in ascii, two points of a made-up bias run
STATE_TEXT = """Title: * osc: supply ramp and en_bias
Date: Wed Dec 23 00:25:45  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
	0	time	time
	1	v(nb)	voltage
	2	v(xvi.pgf)	voltage
	3	v(n.xvi.npof#di)	voltage
	4	v(vdd)	voltage
	5	i(vdd)	current
Values:
 0	4.435e-07
	3.6e-01
	4.5e-01
	1.0e-01
	7.0e-01
	-1.0e-03
 1	4.439e-07
	3.689323e-01
	4.540869e-01
	2.0e-01
	7.0e-01
	-1.1e-03

"""


def write_state(folder, text=STATE_TEXT):
    path = folder / "state.raw"
    path.write_text(text)
    return path


def test_last_point_takes_the_last_node_voltages(tmp_path):
    state = osc.last_point(write_state(tmp_path))
    assert state == pytest.approx({"nb": 0.3689323, "xvi.pgf": 0.4540869, "vdd": 0.7})


def test_last_point_refuses_a_garbled_file(tmp_path):
    text = STATE_TEXT
    cut = tmp_path / "cut.raw"
    cut.write_text(text.rsplit("\t", 1)[0])
    miscounted = tmp_path / "miscounted.raw"
    miscounted.write_text(text.replace("No. Variables: 6", "No. Variables: 5"))
    wrong = tmp_path / "wrong.raw"
    wrong.write_text(text.replace("4.540869e-01", "4.54x869e-01"))
    for path in (cut, miscounted, wrong, tmp_path / "missing.raw"):
        with pytest.raises(MeasurementError):
            osc.last_point(path)


def test_preset_leaves_out_driven_nodes():
    body = "VDD vdd 0 0.7\nVT tune_src 0 0.35\nRT tune_src vtune 1k"
    lines = osc.preset({"vdd": 0.7, "tune_src": 0.35, "vtune": 0.35, "nb": 0.369}, body).splitlines()
    assert lines == [".ic v(vtune)=0.35", ".ic v(nb)=0.369"]
    with pytest.raises(MeasurementError):
        osc.preset({"vdd": 0.7}, body)
