import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import pllrun  # noqa: E402
import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import params  # noqa: E402
from model.control import calibrate_from_table  # noqa: E402
from tests.test_model_loop import decay  # noqa: E402
from tests.test_model_params import CASE  # noqa: E402

spec = importlib.util.spec_from_file_location("loopbench", BENCHES / "loop.py")
loopbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loopbench)

T_REF = 4e-9


def after_open_loop(vtune, frequency):
    corner = object.__new__(pllrun.Corner)
    corner.last_open = (vtune, frequency)
    return corner


# ---- the power run's start from one open-loop run

def test_retune_of_a_fast_ring():
    # 4 MHz fast at 5 GHz/V is 0.8 mV too high, and FB comes 0.1% later at the new VTUNE
    setup = pllrun.Setup(n=16, kvco=5e9)
    closing = after_open_loop(0.4, 4.004e9).retune(setup, 8e-9)
    assert setup.vtune == pytest.approx(0.3992)
    assert closing == pytest.approx(8.008e-9)


def test_retune_of_a_slow_ring():
    setup = pllrun.Setup(n=24, kvco=4e9)
    closing = after_open_loop(0.5, 5.994e9).retune(setup, 10e-9)
    assert setup.vtune == pytest.approx(0.5015)
    assert closing == pytest.approx(9.99e-9)


# ---- short open-loop runs

class LinearRing:
    """A whole deck whose ring runs at a line in VTUNE, FB on every 16th ring edge from the 8th,
    and the stop time and VTUNE of every run asked of it."""

    def __init__(self, offset_ppm, gain=5e9, vtune0=0.35, delay=10e-12):
        self.offset, self.gain, self.vtune0, self.delay = offset_ppm * 1e-6, gain, vtune0, delay
        self.asked = []

    def frequency(self, vtune):
        return 4e9 * (1 + self.offset) + self.gain * (vtune - self.vtune0)

    def corner(self):
        corner = object.__new__(pllrun.Corner)
        corner.vdd, corner.ways, corner.tag, corner.last_open = 0.7, {"whole": 0}, "loop", None
        ring = self

        def run(name, kind, setup, stop, step, **_):
            ring.asked.append((stop, setup.vtune))
            f = ring.frequency(setup.vtune)
            time = np.arange(0, stop, 0.5e-12)
            data = {"time": time, "v(ckout)": 0.35 * (1 + np.sin(2 * np.pi * f * time)),
                    "v(fbclk)": 0.35 * (1 + np.sin(2 * np.pi * f / 16 * (time - ring.delay) - np.pi))}
            return pllrun.Run("", data, 0.0)

        corner.run = run
        return corner


def ring_setup(kvco):
    return pllrun.Setup(n=16, vtune=0.35, kvco=kvco, count=16, delay=10e-12, first_fb=8.0)


def test_short_open_loop_runs_stop_at_release_and_are_never_kept():
    ring = LinearRing(2500)
    corner = ring.corner()
    setup = ring_setup(ring.gain / 1.12)
    foretold = pllrun.foretold_edge(setup, 8e-9)
    closing = corner.open_loop(setup, 8e-9, 200, report=lambda text: None, tries=5, short=2)
    stops = [stop for stop, _ in ring.asked]
    assert stops[:2] == pytest.approx([foretold - T_REF / 2 + pllrun.SHORT_PAST] * 2)
    assert stops[2] == pytest.approx(foretold + 0.3e-9)
    assert len(stops) == 3
    # the kept run is the third, whose FB edge is returned
    kept = ring.frequency(setup.vtune)
    assert abs(kept / 4e9 - 1) < 3e-6
    assert closing == pytest.approx(ring.delay + 40 / kept, abs=0.1e-12)
    assert setup.fb_slew > 0


def test_short_open_loop_run_on_target_is_made_again_in_full():
    ring = LinearRing(0.5)
    corner = ring.corner()
    setup = ring_setup(ring.gain)
    corner.open_loop(setup, 8e-9, 200, report=lambda text: None, tries=5, short=2)
    (short_stop, first_vtune), (full_stop, second_vtune) = ring.asked
    assert full_stop > short_stop + T_REF / 2
    assert second_vtune == first_vtune == setup.vtune


def test_short_open_loop_runs_need_a_full_run_after_them():
    ring = LinearRing(2500)
    with pytest.raises(pllrun.SimulationFailed):
        ring.corner().open_loop(ring_setup(ring.gain), 8e-9, 200, tries=2, short=2)
    with pytest.raises(pllrun.SimulationFailed):
        ring.corner().open_loop(ring_setup(ring.gain), 8e-9, 200, tries=3, short=1, to_release=False)


# ---- the settling run against the model

@pytest.fixture
def loop_at_tt():
    table = params.load(CASE)
    chosen = calibrate_from_table(table, 16)
    return table, pllrun.Setup(n=16, band=chosen.band, code=chosen.code)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_model_against_its_own_response_differs_by_nothing(loop_at_tt, capsys):
    table, setup = loop_at_tt
    cycles = loopbench.STEP_AT + math.ceil(5 * table.r1_ohm * table.c1_f / T_REF) + 1
    own = model_loop.step_response(table, band=setup.band, code=setup.code, cycles=cycles)
    loopbench.against_model(table, setup, own)
    found = printed(capsys.readouterr().out)
    assert found["overshoot_diff_pct"] == pytest.approx(0, abs=1e-9)
    assert found["settling_diff_pct"] == pytest.approx(0, abs=1e-9)


def test_model_against_a_known_response(loop_at_tt, capsys):
    # a damped sine whose overshoot and settling are set by hand; the differences are taken
    # against this series, not the model's
    table, setup = loop_at_tt
    k = np.arange(220)
    response = np.exp(-k / 20) * np.cos(2 * math.pi * k / 48)
    transistors = decay(loopbench.STEP_AT, -1e-12, 50e-12, response)
    loopbench.against_model(table, setup, transistors)
    found = printed(capsys.readouterr().out)

    model = model_loop.step_figures(model_loop.step_response(table, band=setup.band, code=setup.code,
                                                             cycles=len(transistors)), loopbench.STEP_AT, T_REF)
    overshoot = -np.min(response) * 100
    assert found["transistor_overshoot_pct"] == pytest.approx(overshoot, rel=1e-3)
    assert found["overshoot_diff_pct"] == pytest.approx(abs(model.overshoot_pct - overshoot) / overshoot * 100,
                                                        rel=1e-3)
    outside = np.nonzero(np.abs(response) > model_loop.SETTLE_BAND)[0][-1]
    a, b = abs(response[outside]), abs(response[outside + 1])
    settling = (outside + (a - model_loop.SETTLE_BAND) / (a - b)) * T_REF
    assert found["transistor_settling_ns"] == pytest.approx(settling * 1e9, rel=1e-3)
    assert found["settling_diff_pct"] == pytest.approx(abs(model.settling_s - settling) / settling * 100, rel=1e-3)


def test_model_comparison_fails_on_a_series_without_a_step_or_settling(loop_at_tt):
    table, setup = loop_at_tt
    with pytest.raises(MeasurementError):
        loopbench.against_model(table, setup, np.zeros(220))
    ringing = decay(loopbench.STEP_AT, 0.0, 50e-12, np.cos(np.arange(216)))
    with pytest.raises(MeasurementError):
        loopbench.against_model(table, setup, ringing)
    garbled = decay(loopbench.STEP_AT, 0.0, 50e-12, np.exp(-np.arange(216) / 20))
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        loopbench.against_model(table, setup, garbled)


# ---- the first open-loop run's stop

def test_foretold_edge_counts_whole_divider_periods():
    # 16.1 ring cycles to the first FB edge at 4 GHz, 10 ps of divider delay: 4.035 ns, 8.035 ns, ...
    setup = pllrun.Setup(n=16, count=16, first_fb=16.1, delay=10e-12)
    assert pllrun.foretold_edge(setup, 8e-9) == pytest.approx(8.035e-9)
    assert pllrun.foretold_edge(setup, 8.04e-9) == pytest.approx(12.035e-9)
    assert pllrun.foretold_edge(setup, 1e-9) == pytest.approx(4.035e-9)


def test_foretold_edge_at_n_24():
    setup = pllrun.Setup(n=24, count=24, first_fb=24.4, delay=10e-12)
    assert pllrun.foretold_edge(setup, 3e-9) == pytest.approx(24.4 / 6e9 + 10e-12)


def test_foretold_edge_needs_a_divider_count():
    with pytest.raises(pllrun.SimulationFailed):
        pllrun.foretold_edge(pllrun.Setup(n=16), 8e-9)


# ---- the settling run's fitted FB edge

def fitted_edge(rise_20_80, vdd=0.7):
    corner = object.__new__(pllrun.Corner)
    corner.vdd = vdd
    setup = pllrun.Setup(n=16, count=16, delay=10e-12, fit=np.array([0.0, 5e9, 2e9]),
                         fb_slew=0.6 * vdd / rise_20_80)
    line = corner.fitted(setup)
    return float(line.split("edge=")[1].split()[0]), setup.target


def test_fitted_edge_reproduces_the_measured_slew():
    # the behavioural edge (1 + tanh(f0 t / edge)) / 2, sampled, gives back the 20-80% rise it was fitted to
    edge, target = fitted_edge(5e-12)
    time = np.arange(-100e-12, 100e-12, 0.01e-12)
    value = 0.7 * 0.5 * (1 + np.tanh(target * time / edge))
    assert 0.6 * 0.7 / measure.rise_slew(time, value, 0.7) == pytest.approx(5e-12, rel=2e-3)


def test_fitted_edge_scales_with_the_rise_time():
    slow, _ = fitted_edge(10e-12)
    fast, _ = fitted_edge(5e-12)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_fitted_edge_needs_a_measured_slew():
    corner = object.__new__(pllrun.Corner)
    corner.vdd = 0.7
    with pytest.raises(pllrun.SimulationFailed):
        corner.fitted(pllrun.Setup(n=16, count=16, fit=np.array([0.0, 5e9, 2e9])))


def test_free_fitted_oscillator_ignores_vtune():
    corner = object.__new__(pllrun.Corner)
    corner.vdd = 0.7
    setup = pllrun.Setup(n=16, count=16, delay=10e-12, fit=np.array([1e8, 5e9, 2e9]), fb_slew=0.6 * 0.7 / 5e-12)
    line = corner.fitted(setup, free=True)
    assert "a2=0 a1=0 a0=4e+09" in line
    assert "a1=5e+09" in corner.fitted(setup)


# ---- the settling run's start

def pulse(time, at, width, amps):
    return np.where((time >= at) & (time < at + width), amps, 0.0)


def test_cycle_charge_of_a_known_pulse():
    # 27 uA for 3 ps inside the cycle is 81 aC; a pulse just outside it counts for nothing
    time = np.linspace(0, 8e-9, 80001)
    current = pulse(time, 1e-9, 3e-12, 27e-6) + pulse(time, 5.2e-9, 3e-12, 27e-6)
    assert pllrun.cycle_charge(time, current, 0.5e-9, 4e-9) == pytest.approx(81e-18, rel=0.01)


def test_cycle_charge_of_a_leak_grows_with_the_period():
    time = np.linspace(0, 10e-9, 1001)
    leak = np.full_like(time, -8e-9)
    assert pllrun.cycle_charge(time, leak, 1e-9, 4e-9) == pytest.approx(-32e-18)
    assert pllrun.cycle_charge(time, leak, 1e-9, 8e-9) == pytest.approx(-64e-18)


def test_cycle_charge_needs_the_whole_cycle():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(MeasurementError):
        pllrun.cycle_charge(time, np.zeros_like(time), 0.5e-9, 4e-9)
    with pytest.raises(MeasurementError):
        pllrun.cycle_charge(time, np.full_like(time, np.nan), 0.0, 2e-9)


def test_charge_balance_on_a_known_line():
    # a pump of 27 uA against a leak of 8 nA over 4 ns balances with REF 1.185 ps early, either order
    def charge(offset):
        return -27e-6 * offset + 8e-9 * 4e-9
    offsets = [-3e-12, 3e-12]
    assert pllrun.charge_balance(offsets, [charge(x) for x in offsets]) == pytest.approx(32e-18 / 27e-6)
    assert pllrun.charge_balance(offsets[::-1], [charge(x) for x in offsets[::-1]]) == pytest.approx(32e-18 / 27e-6)
    assert pllrun.charge_balance(offsets, [charge(x) - 64e-18 for x in offsets]) == pytest.approx(-32e-18 / 27e-6)


def test_charge_balance_with_the_sign_of_a_falling_line():
    assert pllrun.charge_balance([-3e-12, 3e-12], [2e-18, -4e-18]) == pytest.approx(-1e-12)


def test_charge_balance_beyond_the_probes_comes_from_the_same_line():
    # 120 aC of leakage a cycle against 28 uA balances 4.29 ps late, outside the +-3 ps probes
    charges = [-28e-6 * x + 120e-18 for x in (-3e-12, 3e-12)]
    assert pllrun.charge_balance([-3e-12, 3e-12], charges) == pytest.approx(120e-18 / 28e-6)


def test_charge_balance_fails_on_a_rising_line_or_a_distant_zero():
    with pytest.raises(MeasurementError):
        pllrun.charge_balance([-3e-12, 3e-12], [-1e-18, 5e-18])
    with pytest.raises(MeasurementError):
        pllrun.charge_balance([3e-12, -3e-12], [5e-18, -1e-18])
    with pytest.raises(MeasurementError):
        pllrun.charge_balance([-3e-12, 3e-12], [-28e-6 * x + 500e-18 for x in (-3e-12, 3e-12)])
    with pytest.raises(MeasurementError):
        pllrun.charge_balance([-3e-12, 3e-12], [float("nan"), 5e-18])
    with pytest.raises(MeasurementError):
        pllrun.charge_balance([-3e-12], [1e-18])


# ---- the loop table

def test_loop_table_holds_the_chosen_band_only():
    corner = object.__new__(pllrun.Corner)
    corner.corner = {"name": "tt", "temp": 25}
    corner.vdd = 0.7
    setup = pllrun.Setup(n=16, band=6)
    curve = [(0.175, 3.1e9), (0.35, 4.0e9), (0.525, 4.8e9)]
    pump = ([0.175, 0.35, 0.525], [0.95e-6, 0.9e-6, 0.8e-6], [0.85e-6, 0.9e-6, 0.93e-6], 0.9e-6)
    filter_values = {"r1_ohm": 4.9e3, "c1_f": 33e-12, "c2_f": 2e-12, "r3_ohm": 1e3, "c3_f": 1e-12}
    table = loopbench.loop_fields(corner, setup, curve, filter_values, pump, 30e-12, 0.6e-12)
    assert table["bands"] == [6]
    assert table["vtune_v"] == pytest.approx([0.175, 0.35, 0.525])
    assert table["band_hz"] == [[3.1e9, 4.0e9, 4.8e9]]
    assert table["iu_up_a"] == pump[1] and table["iu_dn_a"] == pump[2] and table["iu_a"] == pump[3]
    assert table["pump_levels_v"] == pump[0]
    assert table["r1_ohm"] == 4.9e3 and table["pfd_reset_s"] == 30e-12 and table["static_error_s"] == 0.6e-12
    assert not {"window_trim", "replica_hz", "vi_settle_s", "noise"} & set(table)


# ---- the settling run's bandwidth against the model's

@pytest.fixture
def responses(monkeypatch):
    asked = {}

    def step_response(errors, step_at, period):
        asked["step"] = (len(errors), step_at, period)
        return asked["transistors"]

    def model(table, n, code, kvco, vtune):
        asked["model_at"] = (n, code, kvco, vtune)
        return asked["model"]

    monkeypatch.setattr(measure, "step_response_figures", step_response, raising=False)
    monkeypatch.setattr(model_loop, "response_at", model, raising=False)
    return asked


def settled_setup():
    return pllrun.Setup(n=16, band=6, code=31, kvco=4.26e9, vtune=0.3512, vtune_fit=0.3498)


def test_bandwidth_against_the_model_in_both_orders(responses, capsys):
    Response = type("Response", (), {})
    for transistors, model, diff in ((10e6, 12e6, 20.0), (12e6, 10e6, 100 * 2 / 12)):
        found = Response()
        found.bandwidth_hz, found.peaking_db = transistors, 1.4
        responses.update(transistors=found, model=(np.array(model), np.array(1.1)))
        loopbench.bandwidth_against_model(None, settled_setup(), np.zeros(208))
        printed_figures = printed(capsys.readouterr().out)
        assert printed_figures["transistor_bw_mhz"] == pytest.approx(transistors / 1e6)
        assert printed_figures["model_bw_mhz"] == pytest.approx(model / 1e6)
        assert printed_figures["transistor_peaking_db"] == pytest.approx(1.4)
        assert printed_figures["model_peaking_db"] == pytest.approx(1.1)
        assert printed_figures["bw_diff_pct"] == pytest.approx(diff, rel=1e-3)
    # the model runs at the settling run's own point: the fit's VTUNE, not the open loop's
    assert responses["model_at"] == (16, 31, 4.26e9, 0.3498)
    assert responses["step"] == (208, loopbench.STEP_AT, T_REF)


def test_bandwidth_comparison_fails_without_a_measurement(responses, monkeypatch):
    def unmeasured(errors, step_at, period):
        raise MeasurementError("the phase error has not settled")

    responses.update(model=(10e6, 1.0))
    monkeypatch.setattr(measure, "step_response_figures", unmeasured, raising=False)
    with pytest.raises(MeasurementError):
        loopbench.bandwidth_against_model(None, settled_setup(), np.zeros(208))


def test_bandwidth_comparison_fails_without_the_model(responses, monkeypatch):
    def no_response(table, n, code, kvco, vtune):
        raise ValueError("the table has no field iu_up_a")

    found = type("Response", (), {"bandwidth_hz": 10e6, "peaking_db": 1.0})()
    responses.update(transistors=found)
    monkeypatch.setattr(model_loop, "response_at", no_response, raising=False)
    with pytest.raises(pllrun.SimulationFailed):
        loopbench.bandwidth_against_model(None, settled_setup(), np.zeros(208))


def test_bandwidth_comparison_fails_on_a_zero_bandwidth(responses):
    found = type("Response", (), {"bandwidth_hz": 0.0, "peaking_db": 0.0})()
    responses.update(transistors=found, model=(10e6, 1.0))
    with pytest.raises(MeasurementError):
        loopbench.bandwidth_against_model(None, settled_setup(), np.zeros(208))


def test_whole_gain_takes_the_secant_of_the_runs_nearest_the_kept_vtune():
    setup = pllrun.Setup(n=16, vtune=0.3641)
    # 4.8 GHz/V near the kept VTUNE, 4.0 GHz/V out to the far run
    setup.open_runs = [(0.3700, 4.0097e9 + 4.0e9 * 0.0038, 0), (0.3662, 4.0097e9, 0),
                       (0.3639, 4.0097e9 - 4.8e9 * 0.0023, 0)]
    assert setup.whole_gain() == pytest.approx(4.8e9, rel=1e-9)
    setup.open_runs.reverse()
    assert setup.whole_gain() == pytest.approx(4.8e9, rel=1e-9)


def test_whole_gain_skips_runs_of_another_way_or_too_close():
    setup = pllrun.Setup(n=16, vtune=0.364)
    setup.open_runs = [(0.3662, 4.0100e9, 0), (0.3639, 3.9990e9, 1), (0.3641, 4.0099e9, 0)]
    assert setup.whole_gain() is None
    setup.open_runs.append((0.3600, 3.9900e9, 0))
    assert setup.whole_gain() == pytest.approx((4.0099e9 - 3.9900e9) / (0.3641 - 0.3600), rel=1e-9)


def test_refit_sets_the_slope_at_vtune_fit_and_keeps_the_target():
    setup = pllrun.Setup(n=16)
    setup.fit = np.array([-1.2e9, 5.0e9, 2.4e9])
    setup.vtune_fit = 0.37
    setup.refit(4.8e9)
    assert setup.frequency(0.37) == pytest.approx(setup.target, rel=1e-12)
    assert np.polyval(np.polyder(setup.fit), 0.37) == pytest.approx(4.8e9, rel=1e-12)
    assert setup.fit[0] == -1.2e9 and setup.kvco == 4.8e9


# ---- the window replica in the whole deck

def replica_run(ghz, divide=8, stop=20e-9, wclk=True):
    """A run holding a replica ring at ghz from REPLICA_ON, with WCLK its count over divide."""
    time = np.arange(0.0, stop, 1e-12)
    on = time >= pllrun.REPLICA_ON
    phase = np.where(on, (time - pllrun.REPLICA_ON) * ghz * 1e9, 0.0)
    data = {"time": time, "v(xpll.rclk)": np.where(on & (phase % 1 < 0.5), 0.7, 0.0)}
    if wclk:
        data["v(wclk)"] = np.where(on & ((phase / divide) % 1 < 0.5), 0.7, 0.0)
    corner = object.__new__(pllrun.Corner)
    corner.vdd = 0.7
    return corner, pllrun.Run("", data, 0.0)


def test_replica_frequency():
    corner, run = replica_run(1.8)
    assert pllrun.replica_ghz(corner, run) == pytest.approx(1.8, rel=1e-3)
    corner, run = replica_run(2.2)
    assert pllrun.replica_ghz(corner, run) == pytest.approx(2.2, rel=1e-3)


def test_replica_divider_off_its_ratio_fails():
    corner, run = replica_run(1.8, divide=4)
    with pytest.raises(pllrun.SimulationFailed):
        pllrun.replica_ghz(corner, run)


def test_run_without_replica_fails():
    corner, run = replica_run(1.8, wclk=False)
    with pytest.raises(pllrun.SimulationFailed):
        pllrun.replica_ghz(corner, run)


def test_replica_that_stays_put_fails():
    corner, run = replica_run(1.8)
    run.data["v(xpll.rclk)"] = np.zeros_like(run.data["time"])
    with pytest.raises((pllrun.SimulationFailed, MeasurementError)):
        pllrun.replica_ghz(corner, run)


def test_window_word_by_process():
    import trim
    assert [trim.window_word(process) for process in ("tt", "ss", "ff")] == [23, 12, 44]
    with pytest.raises(ValueError):
        trim.window_word("fs")
