import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfdcp
import trim
from measure import MeasurementError


def pulses(charges, width=100e-12, step=1e-12):
    """A current of one square pulse a cycle, 0.2 ns after each REF edge, carrying the given charges."""
    cycles = len(charges)
    time = np.arange(0.0, pfdcp.START + cycles * pfdcp.PERIOD, step)
    current = np.zeros_like(time)
    for cycle, charge in enumerate(charges):
        start = pfdcp.START + cycle * pfdcp.PERIOD + 0.2e-9
        current[(time >= start) & (time < start + width)] = charge / width
    return time, current


def test_cycle_charges_returns_each_pulse_with_its_sign():
    time, current = pulses([1e-15, -2e-15, 0.5e-15])
    found = pfdcp.cycle_charges(time, current, 3)
    assert found == pytest.approx([1e-15, -2e-15, 0.5e-15], rel=0.02)


def test_cycle_charges_fails_on_a_short_or_garbled_waveform():
    time, current = pulses([1e-15, 1e-15])
    with pytest.raises(MeasurementError):
        pfdcp.cycle_charges(time, current, 3)
    with pytest.raises(MeasurementError):
        pfdcp.cycle_charges(time[::-1], current, 2)
    current[10] = np.nan
    with pytest.raises(MeasurementError):
        pfdcp.cycle_charges(time, current, 2)


def test_root_of_a_known_line():
    # charge 2 fC a ps about a static error of -4 ps
    points = [(offset, 2e-15 * (offset + 4.0)) for offset in (-3.0, 3.0)]
    assert pfdcp.root(points) == pytest.approx(-4.0)
    assert pfdcp.root(points[::-1]) == pytest.approx(-4.0)
    flipped = [(offset, -2e-15 * (offset - 4.0)) for offset in (-3.0, 3.0)]
    assert pfdcp.root(flipped) == pytest.approx(4.0)


def test_root_fails_on_a_flat_or_single_point():
    with pytest.raises(MeasurementError):
        pfdcp.root([(-3.0, 1e-15), (3.0, 1e-15)])
    with pytest.raises(MeasurementError):
        pfdcp.root([(-3.0, 1e-15)])


def test_worst_keeps_the_sign_of_the_largest_in_either_order():
    assert pfdcp.worst([3.0, -7.5, 5.0]) == -7.5
    assert pfdcp.worst([5.0, -7.5, 3.0][::-1]) == -7.5
    assert pfdcp.worst([-2.0, 9.0]) == 9.0
    assert pfdcp.worst([9.0, -2.0]) == 9.0
    with pytest.raises(MeasurementError):
        pfdcp.worst([])
    with pytest.raises(MeasurementError):
        pfdcp.worst([1.0, float("nan")])


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 300e-9, 30001)
    tau = 10e-9
    rising = 30e-6 * (1 - np.exp(-time / tau))
    # within 1% of 30 uA after tau ln(100)
    assert pfdcp.settle_time(time, rising, 30e-6) == pytest.approx(tau * np.log(100), abs=0.05e-9)
    falling = 30e-6 * np.exp(-time / (2 * tau))
    assert pfdcp.settle_time(time, falling, 30e-6) == pytest.approx(2 * tau * np.log(100), abs=0.05e-9)


def test_settle_time_fails_on_a_current_still_moving():
    time = np.linspace(0, 300e-9, 3001)
    ramp = 30e-6 * time / time[-1]
    with pytest.raises(MeasurementError):
        pfdcp.settle_time(time, ramp, 30e-6)
    with pytest.raises(MeasurementError):
        pfdcp.settle_time(time, np.full_like(time, 30e-6), 0.0)


def test_codes_under_test_lie_inside_the_trim_range():
    for process in trim.KVCO_4GHZ:
        low, high = trim.code_range(process)
        assert trim.CODE_MIN + 2 <= low <= trim.loop_code(process) <= high <= trim.CODE_MAX - 2
    # a faster ring needs a smaller code
    assert trim.loop_code("ff") < trim.loop_code("tt") < trim.loop_code("ss")


def test_next_offsets_splits_a_bracket_in_four():
    assert pfdcp.next_offsets(16.0, 18.0) == pytest.approx([16.5, 17.0, 17.5])
    assert pfdcp.next_offsets(17.0, 17.5) == pytest.approx([17.125, 17.25, 17.375])
    assert pfdcp.next_offsets(17.25, 17.375) == []


def test_next_offsets_steps_outward_toward_a_missing_end():
    assert pfdcp.next_offsets(None, 16.0) == pytest.approx([16.0 - pfdcp.WINDOW_SPAN])
    assert pfdcp.next_offsets(19.0, None) == pytest.approx([19.0 + pfdcp.WINDOW_SPAN])
    assert pfdcp.next_offsets(None, 1.5) == pytest.approx([0.5])


def test_next_offsets_fails_without_a_bracket_or_an_open_window():
    with pytest.raises(MeasurementError):
        pfdcp.next_offsets(None, None)
    with pytest.raises(MeasurementError):
        pfdcp.next_offsets(None, 0.5)


def fake_pump(monkeypatch, late, early, error=-2.0, slope=20e-18):
    """transient() of a circuit whose window reaches late ps with FB late and early ps with FB early,
    and whose charge crosses zero at error ps. Returns the list of runs made."""
    runs = []

    def transient(netlist, name, offsets, trim, code, level=0.5):
        runs.append(list(offsets))
        flags = [0.7 if -early < offset < late else 0.0 for offset in offsets]
        return [slope * (offset - error - (code - 17) * 0.1) for offset in offsets], flags

    monkeypatch.setattr(pfdcp, "transient", transient)
    return runs


@pytest.mark.parametrize("late, early", [(18.3, 16.9), (16.9, 18.3), (21.2, 14.1)])
def test_window_finds_both_edges_within_the_resolution(monkeypatch, late, early):
    runs = fake_pump(monkeypatch, late, early)
    errors, edges = pfdcp.window("cells", "seed", 32, (17, 25), 0.7, {1: 18.0, -1: 18.0})
    # the second code's probe cycles ride on a second run only where one is needed
    assert errors[17] == pytest.approx(-2.0)
    assert errors.get(25, -1.2) == pytest.approx(-1.2)
    assert (25 in errors) == (len(runs) > 1)
    assert edges[1] == pytest.approx(late, abs=pfdcp.WINDOW_RESOLUTION / 2)
    assert edges[-1] == pytest.approx(early, abs=pfdcp.WINDOW_RESOLUTION / 2)
    assert all(run[:2] == [-pfdcp.PROBE, pfdcp.PROBE] for run in runs[:2])
    assert all(abs(offset) > pfdcp.PROBE for run in runs[2:] for offset in run)
    assert len(runs) <= pfdcp.WINDOW_RUNS


def test_window_fails_when_inwin_never_rises(monkeypatch):
    fake_pump(monkeypatch, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        pfdcp.window("cells", "seed", 32, (17, 25), 0.7, {1: 18.0, -1: 18.0})


def square_wave(period, stop, vdd=0.7, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.where(((time - delay) % period < period / 2) & (time >= delay), vdd, 0.0)


def test_clock_period_of_a_known_wave():
    time, voltage = square_wave(150e-12, 2e-9, delay=30e-12)
    assert pfdcp.clock_period(time, voltage, 0.35, 1, 2) == pytest.approx(150e-12, rel=1e-3)
    time, voltage = square_wave(300e-12, 2e-9)
    assert pfdcp.clock_period(time, voltage, 0.35, 1, 2) == pytest.approx(300e-12, rel=1e-3)


def test_clock_period_fails_on_too_few_edges_or_a_garbled_wave():
    time, voltage = square_wave(600e-12, 1.5e-9)
    with pytest.raises(MeasurementError):
        pfdcp.clock_period(time, voltage, 0.35, 1, 2)
    with pytest.raises(MeasurementError):
        pfdcp.clock_period(time, np.zeros_like(time), 0.35, 0, 1)
    time, voltage = square_wave(150e-12, 2e-9)
    voltage[100] = np.nan
    with pytest.raises(MeasurementError):
        pfdcp.clock_period(time, voltage, 0.35, 1, 2)
    with pytest.raises(MeasurementError):
        pfdcp.clock_period(time[::-1], voltage, 0.35, 1, 2)


def test_wclk_count_is_the_whole_periods_in_the_count_window():
    # 128 reference cycles are 512 ns: 2.4 ns periods fit 213 times, 4.8 ns 106 times
    assert pfdcp.WCYCLES * pfdcp.PERIOD == pytest.approx(512e-9)
    assert pfdcp.wclk_count(2.4e-9) == 213
    assert pfdcp.wclk_count(4.8e-9) == 106
    assert pfdcp.wclk_count(2.56e-9) == 200
    for bad in (0.0, -2.4e-9, float("nan")):
        with pytest.raises(MeasurementError):
            pfdcp.wclk_count(bad)


def replica_counts(target, slope=4.6):
    """Counts of a replica that matches WTARGET at word target, falling slope counts a word."""
    return lambda word: int(round(pfdcp.WTARGET + slope * (target - word)))


@pytest.mark.parametrize("target, expected", [(25.4, 25), (14.2, 14), (45.6, 45), (0.2, 0), (62.9, 62), (70.0, 63)])
def test_calibrate_keeps_the_largest_word_still_too_fast(target, expected):
    visited = []

    def count(word):
        visited.append(word)
        return replica_counts(target)(word)

    assert pfdcp.calibrate(count) == expected
    # one count a bit, each word a bit above the last kept one
    assert len(visited) == pfdcp.TRIM_BITS and visited[0] == 32


def test_calibrate_does_not_keep_a_bit_that_only_reaches_the_target():
    # count == WTARGET is not too fast, so the bit is dropped
    assert pfdcp.calibrate(lambda word: pfdcp.WTARGET + (1 if word < 20 else 0)) == 19
    assert pfdcp.calibrate(lambda word: pfdcp.WTARGET + (0 if word >= 20 else 1)) == 19
    # a replica slower than the target at every word gets no load, one faster at every word all of it
    assert pfdcp.calibrate(lambda word: pfdcp.WTARGET - 5) == 0
    assert pfdcp.calibrate(lambda word: pfdcp.WTARGET + 5) == 63


def test_calibrate_passes_a_failed_count_on():
    def count(word):
        raise MeasurementError("no edges")

    with pytest.raises(MeasurementError):
        pfdcp.calibrate(count)


def test_cycle_charges_takes_the_last_cycles_tail_from_the_cycle_before():
    # 1 nA of leakage and one 1 fC pulse a cycle; the waveform stops CUT after the last edge
    time = np.arange(0.0, pfdcp.START + 2 * pfdcp.PERIOD + pfdcp.CUT + 2e-12, 1e-12)
    current = np.full_like(time, 1e-9)
    for cycle in range(3):
        start = pfdcp.START + cycle * pfdcp.PERIOD + 0.2e-9
        current[(time >= start) & (time < start + 100e-12)] += 1e-15 / 100e-12
    found = pfdcp.cycle_charges(time, current, 3)
    assert found == pytest.approx([1e-15 + 1e-9 * pfdcp.PERIOD] * 3, rel=0.01)
    with pytest.raises(MeasurementError):
        pfdcp.cycle_charges(time, current, 1)


def clock_points(line):
    values = line.split("PWL(")[1].split(")")[0].replace("{vdd*", "").replace("}", "").split()
    return np.array(values[0::2], float), np.array(values[1::2], float)


@pytest.mark.parametrize("edge", [pfdcp.EDGE, pfdcp.SLOW_EDGE])
def test_clock_edges_cross_mid_swing_at_the_offset_whatever_their_length(edge):
    time, level = clock_points(pfdcp.clock("REF", "REF", [0.0, 5.0], edge))
    rising = [pfdcp.rising_times(time, level, 0.5)[cycle] for cycle in (0, 1)]
    expected = [pfdcp.START + pfdcp.EDGE / 2, pfdcp.START + pfdcp.PERIOD + 5e-12 + pfdcp.EDGE / 2]
    assert rising == pytest.approx(expected, abs=1e-15)
    ramp = time[np.nonzero(level[1:] > level[:-1])[0] + 1] - time[np.nonzero(level[1:] > level[:-1])[0]]
    assert ramp == pytest.approx([edge, edge], abs=1e-15)


def test_slow_edge_is_80_ps_from_10_to_90_percent():
    assert 0.8 * pfdcp.SLOW_EDGE == pytest.approx(80e-12)


def test_lock_margin_takes_the_edge_on_each_errors_side():
    # window 16 ps with FB early, 19 ps with FB late
    windows = {pfdcp.EDGE: {1: 19.0, -1: 16.0}}

    def margin(errors):
        return pfdcp.lock_margin({pfdcp.EDGE: errors}, windows)

    assert margin([4.0]) == pytest.approx(15.0)
    assert margin([-4.0]) == pytest.approx(12.0)
    # a larger late error can leave more margin than a smaller early one
    assert margin([6.0, -5.0]) == pytest.approx(11.0)
    assert margin([-5.0, 6.0]) == pytest.approx(11.0)
    assert margin([0.0]) == pytest.approx(16.0)


def test_lock_margin_sets_each_error_against_the_window_at_its_own_ref_edge():
    # with REF's slow edge the balance point and both window edges move 0.75 ps toward FB late
    fast, slow = pfdcp.EDGE, pfdcp.SLOW_EDGE
    windows = {fast: {1: 17.0, -1: 18.0}, slow: {1: 16.25, -1: 18.75}}
    errors = {fast: [-8.0, 2.0], slow: [-7.25]}
    # fast: 18 - 8 = 10 and 17 - 2 = 15; slow: 18.75 - 7.25 = 11.5
    assert pfdcp.lock_margin(errors, windows) == pytest.approx(10.0)
    assert pfdcp.lock_margin(dict(reversed(errors.items())), windows) == pytest.approx(10.0)
    # 14 and 12.25; set against the fast-edge window alone, or each against the other's, 13
    late = {fast: [3.0], slow: [4.0]}
    assert pfdcp.lock_margin(late, windows) == pytest.approx(12.25)
    assert pfdcp.lock_margin({slow: [-9.5]}, windows) == pytest.approx(9.25)
    assert pfdcp.lock_margin({fast: [-9.5]}, windows) == pytest.approx(8.5)


def test_lock_margin_fails_on_garbled_input():
    windows = {pfdcp.EDGE: {1: 19.0, -1: 16.0}}
    with pytest.raises(MeasurementError):
        pfdcp.lock_margin({pfdcp.EDGE: []}, windows)
    with pytest.raises(MeasurementError):
        pfdcp.lock_margin({}, windows)
    with pytest.raises(MeasurementError):
        pfdcp.lock_margin({pfdcp.EDGE: [1.0, float("nan")]}, windows)
    with pytest.raises(MeasurementError):
        pfdcp.lock_margin({pfdcp.EDGE: [1.0]}, {pfdcp.EDGE: {1: 19.0}})
    with pytest.raises(MeasurementError):
        pfdcp.lock_margin({pfdcp.EDGE: [1.0]}, {pfdcp.EDGE: {1: 19.0, -1: float("nan")}})
    # a slow-edge error with no window measured at the slow edge
    with pytest.raises(MeasurementError):
        pfdcp.lock_margin({pfdcp.EDGE: [1.0], pfdcp.SLOW_EDGE: [-2.0]}, windows)


def test_up_down_mismatch_keeps_the_sign_of_the_worst_level():
    # 2% and -5% of the mean at two levels
    up, down = np.array([30.3e-6, 29.25e-6]), np.array([29.7e-6, 30.75e-6])
    assert pfdcp.up_down_mismatch(up, down) == pytest.approx(-5.0)
    assert pfdcp.up_down_mismatch(up[::-1], down[::-1]) == pytest.approx(-5.0)
    assert pfdcp.up_down_mismatch(down, up) == pytest.approx(5.0)


def test_up_down_mismatch_fails_on_garbled_input():
    with pytest.raises(MeasurementError):
        pfdcp.up_down_mismatch([30e-6, 30e-6], [30e-6])
    with pytest.raises(MeasurementError):
        pfdcp.up_down_mismatch([30e-6, float("nan")], [30e-6, 30e-6])
    with pytest.raises(MeasurementError):
        pfdcp.up_down_mismatch([30e-6, 0.0], [30e-6, 30e-6])
    with pytest.raises(MeasurementError):
        pfdcp.up_down_mismatch([], [])


def test_current_deviation_follows_the_smaller_current_at_each_level():
    nominal_up, nominal_down = np.array([30e-6, 28e-6]), np.array([29e-6, 30e-6])
    # min 29 and 28 uA nominal; drawn min 29.58 (+2%) and 26.6 (-5%), the last from DN
    up, down = np.array([31e-6, 28.5e-6]), np.array([29.58e-6, 26.6e-6])
    assert pfdcp.current_deviation(up, down, nominal_up, nominal_down) == pytest.approx(-5.0)
    assert pfdcp.current_deviation(up[::-1], down[::-1], nominal_up[::-1], nominal_down[::-1]) == pytest.approx(-5.0)
    # the mean of UP and DN would read only -1.9% at the second level
    assert pfdcp.current_deviation(up * 1.1, down * 1.1, nominal_up, nominal_down) == pytest.approx(12.2)


def test_current_deviation_fails_on_garbled_input():
    good = np.array([30e-6, 30e-6])
    with pytest.raises(MeasurementError):
        pfdcp.current_deviation(good, good, good, good[:1])
    with pytest.raises(MeasurementError):
        pfdcp.current_deviation(good, np.array([30e-6, np.inf]), good, good)
    with pytest.raises(MeasurementError):
        pfdcp.current_deviation(good, good, good, np.array([30e-6, -1e-6]))


def test_levels_cover_every_lock_interval_of_the_committed_tables():
    # the pump is judged over the control range in which some band the logic picks can hold lock
    from model import loop, params

    tables = sorted((Path(__file__).resolve().parent.parent / "model" / "tables").glob("*.json"))
    assert tables
    for path in tables:
        table = params.load(path)
        for n in range(12, 25):
            for band, _ in loop.calibrations(table, n):
                low, high = loop.lock_interval(table, band)
                assert pfdcp.LEVELS[0] * table.vdd_v <= low and high <= pfdcp.LEVELS[-1] * table.vdd_v, (path.name, n, band)


def stepped(time, before, after, tau):
    """A current at before until the code step's edge, then settling to after with time constant tau."""
    edge = pfdcp.CODE_STEP_AT + pfdcp.EDGE / 2
    return np.where(time < edge, before, after + (before - after) * np.exp(-(time - edge) / tau))


def test_step_settling_of_known_exponentials_takes_the_later_current():
    time = np.linspace(0, pfdcp.CODE_STEP_AT + 170e-9, 40001)
    up = stepped(time, 32e-6, 20e-6, 5e-9)
    # the net current jumps 2 uA off at the step and settles back twice as slowly
    net = stepped(time, 2e-6, 0.0, 10e-9) * (time >= pfdcp.CODE_STEP_AT + pfdcp.EDGE / 2)
    # UP within 1% of 20 uA after 5 ns ln(60); the net within 0.2 uA after 10 ns ln(10)
    assert pfdcp.step_settling(time, up, time, np.zeros_like(time)) == pytest.approx(5 * np.log(60), abs=0.02)
    assert pfdcp.step_settling(time, up, time, net) == pytest.approx(10 * np.log(10), abs=0.02)
    assert pfdcp.step_settling(time, net + 20e-6, time, up) == pytest.approx(10 * np.log(10), abs=0.02)


def test_step_settling_does_not_read_the_start_before_the_step():
    time = np.linspace(0, pfdcp.CODE_STEP_AT + 170e-9, 40001)
    # a current far off before the step and already settled after it
    up = np.where(time < pfdcp.CODE_STEP_AT, 5e-6, 20e-6)
    assert pfdcp.step_settling(time, up, time, np.zeros_like(time)) == pytest.approx(-pfdcp.EDGE / 2 * 1e9, abs=0.01)


def test_step_settling_fails_on_a_run_that_misses_the_step_or_still_moves():
    time = np.linspace(pfdcp.CODE_STEP_AT + 1e-9, pfdcp.CODE_STEP_AT + 170e-9, 2001)
    with pytest.raises(MeasurementError):
        pfdcp.step_settling(time, np.full_like(time, 20e-6), time, np.zeros_like(time))
    time = np.linspace(0, pfdcp.CODE_STEP_AT + 170e-9, 2001)
    ramp = 20e-6 * time / time[-1]
    with pytest.raises(MeasurementError):
        pfdcp.step_settling(time, np.full_like(time, 20e-6), time, ramp)


def test_stepped_bits_change_at_the_step():
    lines = pfdcp.stepped_bits(["T0", "T5"], [0, 1], [1, 0], pfdcp.CODE_STEP_AT).split("\n")
    assert lines[1] == "XT0 VDD VSS T0_in T0 logic_out"
    for line, (start, end) in zip(lines[0::2], ((0, 1), (1, 0))):
        time, level = clock_points(line)
        assert level[0] == level[1] == start and level[-1] == end
        assert time[1] == pytest.approx(pfdcp.CODE_STEP_AT) and time[2] == pytest.approx(pfdcp.CODE_STEP_AT + pfdcp.EDGE)


def test_next_attempt_goes_in_turn_where_no_transient_stalled():
    assert pfdcp.next_attempt(pfdcp.ATTEMPTS[:1], set()) == pfdcp.ATTEMPTS[1]
    assert pfdcp.next_attempt(pfdcp.ATTEMPTS[:2], set()) == pfdcp.ATTEMPTS[2]
    assert pfdcp.next_attempt(pfdcp.ATTEMPTS[:-1], set()) == pfdcp.ATTEMPTS[-1]
    assert pfdcp.next_attempt(list(pfdcp.ATTEMPTS), set()) is None


def test_next_attempt_puts_off_the_settings_that_stalled_until_the_rest_fail():
    first = pfdcp.ATTEMPTS[0]
    others = [attempt for attempt in pfdcp.ATTEMPTS if attempt[1:] != first[1:]]
    following = pfdcp.next_attempt([first], {first[1:]})
    assert following == others[0]
    # a second stall puts its own settings off too, and the first stay put off
    stalled = {first[1:], others[0][1:]}
    third = pfdcp.next_attempt([first, others[0]], stalled)
    assert third[1:] not in stalled
    # once every other attempt has failed, those put off are made after all
    spent = [attempt for attempt in pfdcp.ATTEMPTS if attempt[1:] not in stalled]
    put_off = pfdcp.next_attempt([first, *spent], stalled)
    assert put_off is not None and put_off[1:] in stalled and put_off not in [first, *spent]
    assert pfdcp.next_attempt(list(pfdcp.ATTEMPTS), stalled) is None


@pytest.mark.parametrize("log, stalls", [
    ("Note: Dynamic gmin stepping completed\ndoAnalyses: TRAN:  Timestep too small; time = 8.5e-09\n", True),
    ("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\ndoAnalyses: TRAN:  Timestep too small\n", False),
    ("Warning: source stepping failed\n", False),
])
def test_a_stall_is_a_timestep_failure_after_a_clean_operating_point(log, stalls):
    assert bool(pfdcp.RETRIED.search(log))
    assert bool(pfdcp.TIMESTEP.search(log) and not pfdcp.OP_FAILED.search(log)) == stalls


def test_a_failure_no_setting_mends_is_not_retried():
    assert not pfdcp.RETRIED.search("Error: unknown subckt: cp\n")


def test_replica_stop_takes_the_shorter_of_the_bound_and_the_expected_period():
    spans = pfdcp.REPLICA_SKIP + pfdcp.REPLICA_PERIODS + 1.5
    bound = 130e-12 + 35e-12 * 44
    assert pfdcp.replica_stop(44) == pytest.approx(pfdcp.REPLICA_START + spans * bound)
    assert pfdcp.replica_stop(44, 577e-12) == pytest.approx(pfdcp.REPLICA_START + spans * 1.25 * 577e-12)
    # an expected period near the bound leaves the bound
    assert pfdcp.replica_stop(12, 600e-12) == pytest.approx(pfdcp.REPLICA_START + spans * (130e-12 + 35e-12 * 12))
    for garbled in (0.0, -5e-10, float("nan")):
        with pytest.raises(MeasurementError):
            pfdcp.replica_stop(44, garbled)


def idle_gates(gate_amplitude, down_amplitude, frequency=40e6, kick=2e-3):
    """G and NG of an idle run: still before the step, NG kicked by kick after it, then each
    ringing at its own amplitude (V) from 100 ns on."""
    time = np.linspace(0.0, pfdcp.IDLE_STOP, 40001)
    after = time > pfdcp.IDLE_STEP_AT
    ringing = np.where(time >= 100e-9, np.sin(2 * np.pi * frequency * time), 0.0)
    gate = 0.49 + gate_amplitude * ringing
    down = 0.30 + down_amplitude * ringing + kick * after * np.exp(-(time - pfdcp.IDLE_STEP_AT) / 5e-9)
    return time, gate, down


def test_swing_of_a_known_sine_and_a_ramp():
    time = np.linspace(0.0, 100e-9, 10001)
    sine = 0.3 + 0.02 * np.sin(2 * np.pi * 40e6 * time)
    assert pfdcp.swing(time, sine, 50e-9, 100e-9) == pytest.approx(0.04, rel=1e-3)
    ramp = 1e7 * time
    assert pfdcp.swing(time, ramp, 20e-9, 30e-9) == pytest.approx(0.1, rel=1e-6)


def test_swing_fails_on_a_garbled_or_short_waveform():
    time = np.linspace(0.0, 100e-9, 101)
    voltage = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        pfdcp.swing(time, voltage, 50e-9, 150e-9)
    with pytest.raises(MeasurementError):
        pfdcp.swing(time[::-1], voltage, 10e-9, 50e-9)
    with pytest.raises(MeasurementError):
        pfdcp.swing(time, voltage[:-1], 10e-9, 50e-9)
    voltage[20] = np.nan
    with pytest.raises(MeasurementError):
        pfdcp.swing(time, voltage, 10e-9, 50e-9)


def test_idle_ringing_reads_each_gate_in_millivolts():
    gate, down = pfdcp.idle_ringing(*idle_gates(0.2, 0.015))
    assert gate == pytest.approx(400.0, rel=1e-3)
    assert down == pytest.approx(30.0, rel=1e-3)
    gate, down = pfdcp.idle_ringing(*idle_gates(0.015, 0.2))
    assert (gate, down) == pytest.approx((30.0, 400.0), rel=1e-3)
    settled = pfdcp.idle_ringing(*idle_gates(0.0, 0.0))
    assert settled == pytest.approx([0.0, 0.0], abs=1e-9)


def test_idle_ringing_fails_off_its_operating_point_or_without_the_kick():
    time, gate, down = idle_gates(0.0, 0.0)
    drifting = gate + 1e-3 * time / time[-1]
    with pytest.raises(MeasurementError):
        pfdcp.idle_ringing(time, drifting, down)
    with pytest.raises(MeasurementError):
        pfdcp.idle_ringing(*idle_gates(0.0, 0.0, kick=0.0))
    with pytest.raises(MeasurementError):
        pfdcp.idle_ringing(time[: len(time) // 2], gate[: len(time) // 2], down[: len(time) // 2])


def test_worst_ringing_is_the_largest_in_either_order():
    cases = [[0.002, 0.0001], [401.0, 30.0], [0.0, 0.0]]
    for order in (cases, cases[::-1]):
        assert pfdcp.worst(gate for gate, _ in order) == 401.0
        assert pfdcp.worst(down for _, down in order) == 30.0


NETLIST = """.subckt bias VDD VSS EN NB PB
NK2 NB NB VSS VSS nmos_lvt l=40n nfin=1
.ends bias
.subckt iref VDD VSS NB IU
NT TL PBL VDD VDD pmos_lvt l=40n nfin=2
NK2 G PBL VDD VDD pmos_lvt l=40n nfin=1
.ends iref"""


def test_shifted_moves_one_device_of_one_cell():
    lines = pfdcp.shifted(NETLIST, "iref", "NK2", -0.02).split("\n")
    assert lines[1] == "NK2 NB NB VSS VSS nmos_lvt l=40n nfin=1"
    assert lines[4] == "NT TL PBL VDD VDD pmos_lvt l=40n nfin=2"
    assert lines[5] == "NK2 G PBL VDD VDD pmos_lvt l=40n nfin=1 delvtrand=-0.02"


def test_shifted_fails_on_a_missing_or_already_shifted_device():
    with pytest.raises(MeasurementError):
        pfdcp.shifted(NETLIST, "iref", "NK3", -0.02)
    with pytest.raises(MeasurementError):
        pfdcp.shifted(NETLIST, "cp", "NK2", -0.02)
    with pytest.raises(MeasurementError):
        pfdcp.shifted(pfdcp.shifted(NETLIST, "iref", "NK2", -0.02), "iref", "NK2", -0.02)
