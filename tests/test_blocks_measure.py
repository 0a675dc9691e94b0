import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks
from measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


# filter admittance fit

def test_shunt_fit_returns_conductance_and_capacitance():
    frequencies = np.array(blocks.FIT_FREQUENCIES)
    admittance = 1 / 4.9e3 + 2j * np.pi * frequencies * 33e-12
    conductance, capacitance = blocks.shunt_fit(frequencies, admittance)
    assert 1 / conductance == pytest.approx(4.9e3, rel=1e-9)
    assert capacitance == pytest.approx(33e-12, rel=1e-9)


def test_shunt_fit_fails_on_a_series_rc():
    frequencies = np.array(blocks.FIT_FREQUENCIES)
    series = 1 / (4.9e3 + 1 / (2j * np.pi * frequencies * 33e-12))
    with pytest.raises(MeasurementError):
        blocks.shunt_fit(frequencies, series)


def test_shunt_fit_fails_on_garbled_input():
    with pytest.raises(MeasurementError):
        blocks.shunt_fit([1e6, 1e7], [1e-4])
    with pytest.raises(MeasurementError):
        blocks.shunt_fit([1e6, 1e7], [1e-4, complex(math.nan, 0)])


# pump unit current

def test_unit_current_is_the_slope_through_zero():
    assert blocks.unit_current([16, 32, 48], [16 * 0.9e-6, 32 * 0.9e-6, 48 * 0.9e-6]) == pytest.approx(0.9e-6)


def test_unit_current_fails_when_a_code_strays_or_the_sign_is_wrong():
    with pytest.raises(MeasurementError):
        blocks.unit_current([16, 32, 48], [16e-6, 2 * 32e-6, 48e-6])
    with pytest.raises(MeasurementError):
        blocks.unit_current([16, 32], [-16e-6, -32e-6])
    with pytest.raises(MeasurementError):
        blocks.unit_current([16, 32], [16e-6])


# window bracketing

def halve(edge):
    bracket = blocks.Bracket(*blocks.WINDOW_SEARCH_PS)
    while not bracket.done(blocks.WINDOW_RESOLUTION_PS):
        offset = bracket.probe()
        bracket.record(offset, offset < edge)
    return bracket


@pytest.mark.parametrize("edge", [3.1, 18.4, 47.9, 101.3])
def test_bracket_finds_an_edge_to_the_resolution(edge):
    bracket = halve(edge)
    assert bracket.inside < edge <= bracket.outside
    assert abs(bracket.edge() - edge) <= blocks.WINDOW_RESOLUTION_PS / 2


def test_bracket_fails_on_a_window_wider_than_the_search():
    bracket = halve(200.0)
    with pytest.raises(MeasurementError):
        bracket.edge()


def test_bracket_fails_when_inwin_contradicts_itself():
    bracket = blocks.Bracket(0.0, 64.0)
    bracket.record(20.0, False)
    with pytest.raises(MeasurementError):
        bracket.record(30.0, True)
    bracket = blocks.Bracket(0.0, 64.0)
    bracket.record(20.0, True)
    with pytest.raises(MeasurementError):
        bracket.record(10.0, False)


def guessed(edge, guess):
    bracket = blocks.Bracket(guess - blocks.GUESS_PS, guess + blocks.GUESS_PS, guessed=True)
    probes = 0
    while not bracket.done(blocks.WINDOW_RESOLUTION_PS):
        offsets = bracket.probes()
        for offset in offsets:
            bracket.record(offset, offset < edge)
        probes += len(offsets)
    return bracket, probes


@pytest.mark.parametrize("edge, guess", [(18.4, 18.0), (18.4, 19.3), (18.4, 14.2), (18.4, 23.9), (3.1, 1.0)])
def test_guessed_bracket_moves_to_the_edge_from_either_side(edge, guess):
    bracket, probes = guessed(edge, guess)
    assert bracket.inside < edge <= bracket.outside
    assert abs(bracket.edge() - edge) <= blocks.WINDOW_RESOLUTION_PS / 2
    # both ends and three halvings when the guess holds the edge
    if abs(edge - guess) < blocks.GUESS_PS:
        assert probes == 5


def test_guessed_bracket_fails_when_the_window_never_opens_or_contradicts_itself():
    with pytest.raises(MeasurementError):
        guessed(0.2, 2.0)
    bracket = blocks.Bracket(17.0, 19.0, guessed=True)
    bracket.record(17.0, False)
    with pytest.raises(MeasurementError):
        bracket.record(19.0, True)


def test_guess_edge_is_on_the_line_through_the_nearest_words():
    assert blocks.guess_edge([0, 23, 63], [4.0, 18.5, 40.0], 20) == pytest.approx(4.0 + 14.5 * 20 / 23)
    assert blocks.guess_edge([0, 23], [4.0, 18.5], 32) == pytest.approx(4.0 + 14.5 * 32 / 23)
    assert blocks.guess_edge([0, 23, 63], [4.0, 18.5, 40.0], 48) == pytest.approx(18.5 + 21.5 * 25 / 40)
    with pytest.raises(MeasurementError):
        blocks.guess_edge([23], [18.5], 20)


def test_overlap_is_the_time_both_pulses_are_high():
    time = np.arange(0, 200e-12, 0.5e-12)
    up = np.where((time > 20e-12) & (time < 80e-12), 0.7, 0.0)
    down = np.where((time > 50e-12) & (time < 90e-12), 0.7, 0.0)
    assert blocks.overlap(time, up, down, 0.35, 0, 200e-12) == pytest.approx(30e-12, abs=1e-12)
    assert blocks.overlap(time, down, up, 0.35, 0, 200e-12) == pytest.approx(30e-12, abs=1e-12)
    with pytest.raises(MeasurementError):
        blocks.overlap(time, up, np.zeros_like(time), 0.35, 0, 200e-12)


# ISF and phase noise

def edge_train(period, steps, kicks, count=120, start=1e-9, recover=None):
    edges = start + period * np.arange(count)
    for step, kick in zip(steps, kicks):
        edges = edges + step * (edges > kick)
        if recover is not None:
            edges[np.flatnonzero(edges > kick)[0]] += recover
    return edges


def test_isf_fit_returns_each_kick_step_and_the_period():
    period = 250e-12
    kicks = 1e-9 + period * np.array([10.3, 20.6, 30.9, 41.2])
    steps = [0.5e-12, -0.3e-12, 1.2e-12, 0.0]
    found, fitted, _ = blocks.isf_fit(edge_train(period, steps, kicks), kicks, period)
    assert found == pytest.approx(steps, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)


def test_isf_fit_leaves_out_the_edges_that_recover():
    period = 250e-12
    kicks = 1e-9 + period * np.array([10.3, 20.6])
    steps = [0.5e-12, -0.3e-12]
    found, _, _ = blocks.isf_fit(edge_train(period, steps, kicks, recover=3e-12), kicks, period)
    assert found == pytest.approx(steps, abs=1e-16)


def test_isf_fit_fails_on_a_skipped_cycle_or_a_late_kick():
    period = 250e-12
    edges = edge_train(period, [], [])
    with pytest.raises(MeasurementError):
        blocks.isf_fit(np.delete(edges, 50), [edges[10] + 1e-12], period)
    with pytest.raises(MeasurementError):
        blocks.isf_fit(edges, [edges[-2] + 1e-12], period)


def test_phase_noise_of_white_noise_and_a_constant_sensitivity():
    frequency = np.array([1e6, 1e7])
    phases = np.arange(8) / 8
    h, density, carrier = 1e3, 1e-22, 4e9
    found = blocks.phase_noise(frequency, carrier, phases, np.full(8, h), np.full((8, 2), density))
    expected = 10 * np.log10(3 * (2 * np.pi * carrier) ** 2 * h ** 2 * density / (2 * (2 * np.pi * frequency) ** 2))
    assert found == pytest.approx(expected, abs=1e-9)


def test_phase_noise_of_flicker_follows_the_mean_sensitivity():
    frequency = np.array([1e4, 1e5, 1e9])
    phases = np.arange(8) / 8
    white, corner = 1e-22, 1e8
    density = white * (1 + corner / frequency)
    density[-1] = white
    rows = np.tile(density, (8, 1))
    constant = blocks.phase_noise(frequency, 4e9, phases, np.full(8, 1e3), rows)
    # the same spread of h with a mean of zero upconverts no flicker: only white noise is left
    alternating = blocks.phase_noise(frequency, 4e9, phases, 1e3 * np.array([1, -1] * 4), rows)
    only_white = 10 * np.log10(3 * (2 * np.pi * 4e9) ** 2 * 1e6 * white / (2 * (2 * np.pi * frequency) ** 2))
    assert alternating == pytest.approx(only_white, abs=1e-9)
    assert constant[0] - only_white[0] == pytest.approx(10 * np.log10(1 + corner / 1e4), abs=1e-6)


def test_phase_noise_adds_the_flicker_of_two_devices_in_power():
    # The pmos conducts, and its flicker reaches the node, while h is positive, the nmos while
    # it is negative: one device's term alone is h sqrt(F) / 2 over the cycle.
    frequency = np.array([1e4, 1e9])
    phases = np.arange(8) / 8
    h, white, flicker = 1e3, 1e-24, 1e-18
    sensitivity = h * np.array([1, 1, 1, 1, -1, -1, -1, -1])
    conducting = np.array([1, 1, 1, 1, 0, 0, 0, 0])
    devices = np.zeros((2, 8, 2))
    for device, on in enumerate((conducting, 1 - conducting)):
        devices[device, :, 0] = white + flicker * on
        devices[device, :, 1] = white
    found = blocks.phase_noise(frequency, 4e9, phases, sensitivity, devices)
    scale = 3 * (2 * np.pi * 4e9) ** 2 / (2 * (2 * np.pi * frequency) ** 2)
    expected = 10 * np.log10(scale * (h ** 2 * 2 * white + 2 * (h * np.sqrt(flicker) / 2) ** 2 * np.array([1, 0])))
    assert found == pytest.approx(expected, abs=1e-9)

    # summed into one node's spectrum, the two terms would cancel and leave the white part
    summed = blocks.phase_noise(frequency, 4e9, phases, sensitivity, devices.sum(axis=0))
    assert found[0] - summed[0] == pytest.approx(10 * np.log10(1 + flicker / (4 * white)), abs=1e-6)


def test_phase_noise_fails_on_garbled_input():
    with pytest.raises(MeasurementError):
        blocks.phase_noise([1e6], 4e9, [0.0, 0.0, 0.5, 0.75], np.ones(4), np.ones((4, 1)))
    with pytest.raises(MeasurementError):
        blocks.phase_noise([1e6], 4e9, np.arange(4) / 4, np.ones(4), np.ones((3, 1)))
    with pytest.raises(MeasurementError):
        blocks.phase_noise([1e6], 4e9, np.arange(4) / 4, np.ones(4), np.ones((2, 3, 1)))


def test_switched_average_scales_white_by_the_duty_and_flicker_by_its_square():
    density = np.array([5e-22, 2e-22, 1e-22])
    averaged = blocks.switched_average(density, 0.01)
    assert averaged == pytest.approx([0.01 * 1e-22 + 1e-4 * 4e-22, 0.01 * 1e-22 + 1e-4 * 1e-22, 0.01 * 1e-22])
    with pytest.raises(MeasurementError):
        blocks.switched_average(density, 0.0)


def test_edge_jitter_known_answer():
    # 1e-23 A^2/Hz over tau = 0.35 V / 50 mV/ps = 7 ps, slewed by 1 mA
    found = blocks.edge_jitter(1e-23, 1e-3, 0.05 / 1e-12, 0.7)
    assert found == pytest.approx(math.sqrt(1e-23 * 7e-12 / 2) / 1e-3)
    with pytest.raises(MeasurementError):
        blocks.edge_jitter(1e-23, -1e-3, 0.05 / 1e-12, 0.7)


def test_read_spectrum_fails_on_garbled_or_short_files():
    for name in ("noise_text.txt", "noise_short.txt", "empty.txt"):
        with pytest.raises(MeasurementError):
            blocks.read_spectrum(CASES / name)


def test_read_spectrum_squares_the_density(tmp_path):
    grid = blocks.noise_grid()
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f:.12e} 2e-12\n" for f in grid))
    assert blocks.read_spectrum(path) == pytest.approx(np.full(grid.size, 4e-24))


def test_nearest_band_picks_the_band_at_vmid_nearest_4_ghz():
    table = np.array([[5e9, 6e9, 7e9], [3.5e9, 4.2e9, 5e9], [3e9, 3.9e9, 4.5e9]])
    seven = np.array([np.interp(np.linspace(0, 2, 7), [0, 1, 2], row) for row in table])
    assert blocks.nearest_band(seven) == 2
    assert blocks.nearest_band(table) == 2
    assert blocks.nearest_band(table[[1, 0, 2]]) == 2


def full_table():
    table = {field: 1.0 for field in blocks.FIELDS}
    table.update(corner="tt", generator="test", window_trim=[0, 23], replica_hz=[290e6, 216e6],
                 vtune_v=list(np.linspace(0.175, 0.525, 7)), band_hz=np.ones((16, 7)).tolist(),
                 pump_levels_v=[0.175, 0.35, 0.525], iu_up_a=[0.9e-6] * 3, iu_dn_a=[0.8e-6] * 3,
                 noise={"freq_hz": [1.0]})
    return table


def test_check_fails_on_a_missing_or_bad_field():
    table = full_table()
    blocks.check(table)
    table["replica_hz"] = []
    with pytest.raises(MeasurementError):
        blocks.check(table)
    table["replica_hz"] = [290e6, 216e6]
    del table["iu_a"]
    with pytest.raises(MeasurementError):
        blocks.check(table)
    table["iu_a"] = math.nan
    with pytest.raises(MeasurementError):
        blocks.check(table)


def test_check_holds_the_shapes_of_the_curve_and_the_pump():
    table = full_table()
    table["band_hz"] = np.ones((16, 3)).tolist()
    with pytest.raises(MeasurementError):
        blocks.check(table)
    table = full_table()
    table["iu_dn_a"] = [0.8e-6] * 2
    with pytest.raises(MeasurementError):
        blocks.check(table)
    table = full_table()
    del table["iu_up_a"]
    with pytest.raises(MeasurementError):
        blocks.check(table)


def pump_currents(codes, up_unit, down_unit):
    """UP and DN at each of the three levels, UP falling 2% a level toward VDD and DN toward VSS."""
    slope = np.array([1.02, 1.0, 0.98])
    return {code: (code * up_unit * slope, code * down_unit * slope[::-1]) for code in codes}


@pytest.mark.parametrize("up_unit, down_unit", [(0.85e-6, 0.95e-6), (0.95e-6, 0.85e-6)])
def test_pump_fit_keeps_up_and_down_apart(up_unit, down_unit):
    codes = [24, 30, 38]
    up, down, mean = blocks.pump_fit(codes, pump_currents(codes, up_unit, down_unit))
    assert up == pytest.approx([up_unit * 1.02, up_unit, up_unit * 0.98], rel=1e-9)
    assert down == pytest.approx([down_unit * 0.98, down_unit, down_unit * 1.02], rel=1e-9)
    assert mean == pytest.approx((up_unit + down_unit) / 2, rel=1e-9)


def test_pump_fit_fails_on_a_missing_level_or_code_or_a_stray_code():
    codes = [24, 30, 38]
    drawn = pump_currents(codes, 0.9e-6, 0.9e-6)
    drawn[30] = (drawn[30][0][:2], drawn[30][1])
    with pytest.raises(MeasurementError):
        blocks.pump_fit(codes, drawn)
    with pytest.raises(MeasurementError):
        blocks.pump_fit(codes + [46], pump_currents(codes, 0.9e-6, 0.9e-6))
    drawn = pump_currents(codes, 0.9e-6, 0.9e-6)
    drawn[38][1][2] *= 1.2
    with pytest.raises(MeasurementError):
        blocks.pump_fit(codes, drawn)


def test_pump_fit_holds_vmid_tighter_than_the_levels_toward_the_rails():
    codes = [34, 43, 54]
    drawn = pump_currents(codes, 0.7e-6, 0.7e-6)
    # compressing with the code as UP at ss and 0.75 VDD: 4.5% off the line through zero
    drawn[54][0][2] *= 0.93
    up, _, _ = blocks.pump_fit(codes, drawn)
    assert up[2] < 0.7e-6 * 0.98
    drawn[54][0][1] *= 0.93
    with pytest.raises(MeasurementError):
        blocks.pump_fit(codes, drawn)


def test_walk_snakes_through_seven_points_a_band():
    states = blocks.walk_states()
    assert len(blocks.TUNE_POINTS) == 7 and len(states) == 1 + 16 * 7
    assert states[1:8] == [(0, point) for point in range(7)]
    assert states[8:15] == [(1, point) for point in reversed(range(7))]
    for before, after in zip(states[1:], states[2:]):
        assert before[1] == after[1] or before[0] == after[0]


def test_walk_guesses_stay_under_the_tt_tuning_curves():
    # band 0, 7 and 15 at VLO, VMID and VHI from the blocks bench at tt (schematic)
    measured = {0: (5.442, 6.830, 8.209), 7: (3.104, 3.881, 4.659), 15: (2.054, 2.559, 3.063)}
    for band, row in measured.items():
        for point, ghz in zip((0, 3, 6), row):
            assert blocks.guess_ghz(band, point) < 0.97 * ghz


def test_walk_schedule_holds_the_settling_state_and_spares_a_state_alone():
    starts, holds, _ = blocks.walk_schedule([(7, 3), (0, 0)], [3.3, 4.6])
    assert holds[0] == pytest.approx(blocks.SETTLE_STATE_NS * 1e-9)
    assert starts[1] == pytest.approx(holds[0] + (2 * blocks.osc.CYCLES + blocks.osc.SPARE_CYCLES) / 3.3e9)
    _, alone, _ = blocks.walk_schedule([(0, 0)], [4.6], settling=False)
    assert alone[0] == pytest.approx(blocks.osc.FIRST_NS * 1e-9)


def test_nodesets_take_every_node_of_an_operating_point():
    log = "\n".join(["Doing analysis at TEMP = 25.000000", "dn = 9.706336779633e-07", "xpwd.umid = 6.999e-01",
                     "n.xpwd.nn1f#di = 5.3e-13", "vdd#branch = -1.2e-04"]
                    + [f"node{index} = {index / 10:.6e}" for index in range(10)])
    lines = blocks.nodesets(log).split("\n")
    assert ".nodeset v(dn)=9.706336779633e-07" in lines
    assert ".nodeset v(xpwd.umid)=6.999e-01" in lines
    assert len(lines) == 12
    with pytest.raises(MeasurementError):
        blocks.nodesets("dn = 1.0e-01\nup = garbled")


def test_cycle_charge_of_one_pulse_a_cycle():
    time = np.arange(0.0, 20e-9, 1e-12)
    current = np.zeros_like(time)
    for cycle, charge in enumerate([1e-15, -2e-15, 0.5e-15]):
        start = blocks.pfdcp.START + cycle * blocks.pfdcp.PERIOD + 0.2e-9
        current[(time >= start) & (time < start + 100e-12)] = charge / 100e-12
    assert blocks.cycle_charge(time, current, 1) == pytest.approx(-2e-15, rel=0.02)
    assert blocks.cycle_charge(time, current, 2) == pytest.approx(0.5e-15, rel=0.02)
    with pytest.raises(MeasurementError):
        blocks.cycle_charge(time, current, 5)


# window decks' attempts

STALLED = "doAnalyses: TRAN:  Timestep too small; time = 4.1e-09\n"
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_transient_stalled_only_from_direct_newton():
    assert blocks.transient_stalled(STALLED)
    assert not blocks.transient_stalled(GMIN + STALLED)
    assert not blocks.transient_stalled("Error: operating point could not be simulated\n")


@pytest.fixture
def attempts_run(monkeypatch, tmp_path):
    """window_attempts against a stand-in for ngspice that fails with the log each attempt's
    settings are given, and the attempts it was asked for in order."""
    monkeypatch.setattr(blocks.sr, "folder", lambda: tmp_path)
    monkeypatch.setattr(blocks.sr, "deck", lambda title, body, includes=(): body)

    def run_with(logs):
        asked = []

        def fake_run(text, name, where=None, minutes=30):
            asked.append(text)
            log = logs.get(text, "")
            (tmp_path / f"{name}.log").write_text(log)
            if log:
                raise blocks.sr.SimulationFailed(f"{name}: stand-in failure")
            return "bench_run_complete"

        monkeypatch.setattr(blocks.sr, "run", fake_run)
        found = blocks.window_attempts("window0", lambda *attempt: attempt)
        return found, asked
    return run_with


def test_attempts_skip_those_that_differ_only_in_gmin_after_a_stall(attempts_run):
    tries = blocks.pfdcp.ATTEMPTS
    logs = {attempt: STALLED for attempt in tries if attempt[2] == 400e-12 and attempt[3] == tries[0][3]}
    found, asked = attempts_run(logs)
    assert asked[0] == tries[0]
    assert found == asked[-1] == tries[3]
    assert len(asked) == 2


def test_attempts_keep_every_gmin_factor_after_an_operating_point_failure(attempts_run):
    tries = blocks.pfdcp.ATTEMPTS
    logs = {tries[0]: "Error: operating point could not be simulated\n", tries[1]: GMIN + STALLED}
    found, asked = attempts_run(logs)
    assert asked == [tries[0], tries[1], tries[2]]
    assert found == tries[2]


def test_attempts_end_on_a_failure_that_no_attempt_mends(attempts_run):
    tries = blocks.pfdcp.ATTEMPTS
    with pytest.raises(blocks.sr.SimulationFailed):
        attempts_run({tries[0]: "Error: unknown subckt: pwd\n"})
    with pytest.raises(blocks.sr.SimulationFailed):
        attempts_run({attempt: STALLED for attempt in tries})
