import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import (MeasurementError, crossings, deterministic_jitter, lock_error, lock_transient_png,
                     ms_per_step, phase_errors, ratio, read_wrdata, reference_spur, rise_slew)

CASES = Path(__file__).parent / "cases"
F0 = 4e9
F_REF = 250e6
T_REF = 1 / F_REF
PS = 1e-12


def pm_edges(beta, cycles=24, f0=F0, second=0.0):
    """Rising edges t_k = k T + (beta / (2 pi f0)) sin(2 pi f_ref t_k), plus an optional 2 f_ref term."""
    index = np.arange(cycles * 16)
    times = index / f0
    for _ in range(30):
        times = (index / f0 + beta / (2 * np.pi * f0) * np.sin(2 * np.pi * F_REF * times)
                 + second / (2 * np.pi * f0) * np.sin(4 * np.pi * F_REF * times))
    return times


def clock_waveform(rising, falling, step=1.25 * PS, edge=20 * PS, vdd=0.7):
    """A sampled clock with linear edges centred on the given crossing times."""
    corners, levels = [], []
    for time, up in sorted([(t, True) for t in rising] + [(t, False) for t in falling]):
        corners += [time - edge / 2, time + edge / 2]
        levels += [0.0, vdd] if up else [vdd, 0.0]
    time = np.arange(corners[0] - 5 * step, corners[-1] + 5 * step, step)
    return time, np.interp(time, corners, levels)


# ---- wrdata files

def test_reads_named_vectors():
    wave = read_wrdata(CASES / "clock.txt", ["ref", "v(ck)"])
    assert set(wave) == {"time", "ref", "v(ck)"}
    assert len(wave["time"]) == 155
    assert wave["time"][-1] == pytest.approx(1.2e-9)
    assert np.all(np.diff(wave["time"]) > 0)
    assert wave["ref"].max() == pytest.approx(0.7)


def test_file_edges_land_on_the_source_pulses():
    # pulse sources: REF rises through 0.35 V at 100 ps, CK at 110 ps, both every 400 ps
    wave = read_wrdata(CASES / "clock.txt", ["ref", "ck"])
    np.testing.assert_allclose(crossings(wave["time"], wave["ck"], 0.35), [110e-12, 510e-12, 910e-12],
                               atol=1e-15)
    np.testing.assert_allclose(crossings(wave["time"], wave["ck"], 0.35, rising=False),
                               [310e-12, 710e-12, 1110e-12], atol=1e-15)
    np.testing.assert_allclose(crossings(wave["time"], wave["ref"], 0.35), [100e-12, 500e-12, 900e-12],
                               atol=1e-15)


@pytest.mark.parametrize("case, message", [
    ("missing_column.txt", "no vector ck"),
    ("text_in_number.txt", "not a number"),
    ("truncated_row.txt", "2 columns under a header of 3"),
    ("empty.txt", "empty"),
    ("no_header.txt", "no header"),
    ("header_mismatch.txt", "3 columns under a header of 4"),
    ("time_repeats.txt", "row 6: time does not increase"),
    ("time_backwards.txt", "row 7: time does not increase"),
])
def test_garbled_file_raises(case, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_wrdata(CASES / case, ["ref", "ck"])


def test_vector_not_written_raises():
    with pytest.raises(MeasurementError, match="no vector ckb"):
        read_wrdata(CASES / "clock.txt", ["ref", "ckb"])


def test_repeated_time_columns_raise(tmp_path):
    # written without wr_singlescale: a time column before every vector
    path = tmp_path / "pairs.txt"
    path.write_text(" time  v(ref)  time  ck\n 0  0  0  0\n 1e-12  0.1  1e-12  0.2\n")
    with pytest.raises(MeasurementError, match="repeated names"):
        read_wrdata(path, ["ref"])


def test_not_a_number_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time  v(ref)\n 0  0\n 1e-12  nan\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["ref"])


def test_missing_file_raises():
    with pytest.raises(OSError):
        read_wrdata(CASES / "absent.txt", ["ref"])


# ---- edges

def test_rising_and_falling_are_not_swapped():
    rising = np.array([100, 500, 900]) * PS
    falling = np.array([250, 650, 1050]) * PS
    time, value = clock_waveform(rising, falling)
    np.testing.assert_allclose(crossings(time, value, 0.35), rising, atol=1e-16)
    np.testing.assert_allclose(crossings(time, value, 0.35, rising=False), falling, atol=1e-16)


def test_level_sets_the_crossing():
    # 20 ps edge over 0.7 V: 0.525 V is 5 ps after mid-swing on a rising edge, 5 ps before it falling
    time, value = clock_waveform([100 * PS, 500 * PS], [300 * PS, 700 * PS])
    np.testing.assert_allclose(crossings(time, value, 0.525), [105 * PS, 505 * PS], atol=1e-16)
    np.testing.assert_allclose(crossings(time, value, 0.525, rising=False), [295 * PS, 695 * PS], atol=1e-16)


def test_too_few_edges_raise():
    time, value = clock_waveform([100 * PS], [300 * PS])
    with pytest.raises(MeasurementError, match="1 rising crossings"):
        crossings(time, value, 0.35)
    with pytest.raises(MeasurementError, match="0 rising crossings"):
        crossings(time, np.zeros_like(time), 0.35)


def test_rise_slew_of_a_ramp():
    time = np.arange(0, 100e-12, 0.1e-12)
    value = np.clip((time - 20e-12) * 0.7 / 10e-12, 0, 0.7)
    assert rise_slew(time, value, 0.7) == pytest.approx(0.07 / 1e-12, rel=1e-3)


def test_rise_slew_takes_rising_edges_only():
    # 20 ps rising edges and 40 ps falling ones: the slew is the rising edges' 0.56 V / 20 ps
    corners = np.array([100, 120, 300, 340, 500, 520, 700, 740]) * PS
    levels = [0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0]
    time = np.arange(0, 800 * PS, 0.25 * PS)
    value = np.interp(time, corners, levels)
    assert rise_slew(time, value, 0.7) == pytest.approx(0.7 / (20 * PS), rel=1e-3)
    with pytest.raises(MeasurementError):
        rise_slew(time, np.full_like(time, 0.7), 0.7)


def test_hysteresis_takes_ringing_as_one_edge():
    time = np.arange(8) * 1e-12
    value = np.array([0.0, 0.2, 0.4, 0.33, 0.37, 0.7, 0.7, 0.0])
    assert len(crossings(time, value, 0.35, least=0)) == 2
    np.testing.assert_allclose(crossings(time, value, 0.35, least=0, hysteresis=0.1), [1.75e-12])


# ---- lock error

def ref_and_fb(errors):
    ref = np.arange(len(errors)) * T_REF + 1e-9
    fb = ref + np.asarray(errors)
    return ref, fb


def test_lock_error_keeps_sign():
    ref, fb = ref_and_fb(np.full(40, 7 * PS))
    assert lock_error(ref, fb) == pytest.approx(7 * PS)
    ref, fb = ref_and_fb(np.full(40, -7 * PS))
    assert lock_error(ref, fb) == pytest.approx(-7 * PS)


@pytest.mark.parametrize("early, late, worst", [(12, -5, 12), (-5, 12, 12), (-12, 5, -12), (5, -12, -12)])
def test_lock_error_picks_the_largest_either_order(early, late, worst):
    errors = np.full(40, 1 * PS)
    errors[27] = early * PS
    errors[36] = late * PS
    ref, fb = ref_and_fb(errors)
    assert lock_error(ref, fb) == pytest.approx(worst * PS)


def test_lock_error_ignores_cycles_before_the_window():
    errors = np.full(40, 2 * PS)
    errors[5] = -50 * PS
    ref, fb = ref_and_fb(errors)
    assert lock_error(ref, fb) == pytest.approx(2 * PS)
    assert lock_error(ref, fb, cycles=36) == pytest.approx(-50 * PS)


def test_lock_error_skips_a_ref_edge_past_the_last_fb_edge():
    # the run ends 2 ps after REF's last edge, before FB's: pairing it with the FB edge a
    # reference period earlier would read -4 ns
    ref, fb = ref_and_fb(np.full(40, 5 * PS))
    assert lock_error(ref, fb[:-1]) == pytest.approx(5 * PS)


def test_lock_error_from_rising_edges_only():
    # FB's falling edges sit 30 ps later than a matched duty cycle would put them
    ref = np.arange(24) * T_REF + 1e-9
    fb = ref + 6 * PS
    ref_time, ref_wave = clock_waveform(ref, ref + T_REF / 2)
    fb_time, fb_wave = clock_waveform(fb, fb + T_REF / 2 + 30 * PS)
    rising = lock_error(crossings(ref_time, ref_wave, 0.35), crossings(fb_time, fb_wave, 0.35))
    falling = lock_error(crossings(ref_time, ref_wave, 0.35, rising=False),
                         crossings(fb_time, fb_wave, 0.35, rising=False))
    assert rising == pytest.approx(6 * PS, abs=1e-16)
    assert falling == pytest.approx(36 * PS, abs=1e-16)


def test_lock_error_needs_the_whole_window():
    ref, fb = ref_and_fb(np.zeros(16))
    with pytest.raises(MeasurementError, match="17 needed"):
        lock_error(ref, fb)


def test_phase_errors_every_cycle():
    errors = np.linspace(-30, 30, 40) * PS
    ref, fb = ref_and_fb(errors)
    times, found = phase_errors(ref, fb)
    np.testing.assert_allclose(times, ref)
    np.testing.assert_allclose(found, errors, atol=1e-18)


# ---- ratio

@pytest.mark.parametrize("divide", [16.0, 15.98, 16.01])
def test_ratio_by_construction(divide):
    ref = np.arange(40) * T_REF + 1.3e-9
    ring = 1.0e-9 + np.arange(int(41 * divide)) * T_REF / divide
    assert ratio(ref, ring) == pytest.approx(divide, abs=1e-9)


def test_ratio_counts_only_the_last_cycles():
    ref = np.arange(40) * T_REF + 1.3e-9
    slow = 1.0e-9 + np.arange(300) * T_REF / 15
    fast = slow[-1] + np.arange(1, 500) * T_REF / 16
    ring = np.concatenate([slow, fast])
    assert ratio(ref, ring, cycles=8) == pytest.approx(16.0, abs=1e-9)
    assert ratio(ref, ring, cycles=39) < 16


def test_ratio_needs_ring_edges_over_the_window():
    ref = np.arange(40) * T_REF
    ring = np.arange(100) * T_REF / 16
    with pytest.raises(MeasurementError):
        ratio(ref, ring)


# ---- spur and deterministic jitter

@pytest.mark.parametrize("beta", [0.05, 0.01, 0.002])
def test_spur_of_known_index(beta):
    spur = reference_spur(pm_edges(beta), F_REF)
    assert spur.dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.3)


@pytest.mark.parametrize("beta", [0.05, -0.05])
def test_spur_phase_keeps_the_sign(beta):
    # a late edge is positive phase error: beta sin(w t) has the component -j beta
    spur = reference_spur(pm_edges(beta), F_REF)
    assert spur.phasor.imag == pytest.approx(-beta, rel=0.02)
    assert abs(spur.phasor.real) < 0.02 * abs(beta)


@pytest.mark.parametrize("beta", [0.05, 0.01])
def test_deterministic_jitter_of_known_index(beta):
    expected = 2 * beta / (2 * np.pi * F0)
    assert deterministic_jitter(pm_edges(beta), F_REF) == pytest.approx(expected, rel=0.02)


def test_frequency_offset_is_removed():
    beta = 0.02
    edges = pm_edges(beta, f0=F0 * (1 + 3e-4))
    assert reference_spur(edges, F_REF).dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert deterministic_jitter(edges, F_REF) == pytest.approx(2 * beta / (2 * np.pi * F0), rel=0.02)


def test_largest_harmonic_reported_apart():
    spur = reference_spur(pm_edges(0.01, second=0.03), F_REF)
    assert spur.dbc == pytest.approx(20 * math.log10(0.005), abs=0.3)
    assert spur.harmonic == 2
    assert spur.harmonic_dbc == pytest.approx(20 * math.log10(0.015), abs=0.3)


def test_clean_clock_has_no_spur_or_jitter():
    edges = np.arange(24 * 16) / F0
    assert reference_spur(edges, F_REF).dbc < -200
    assert deterministic_jitter(edges, F_REF) < 1e-18


def test_spur_and_jitter_from_rising_edges_of_a_waveform():
    # falling edges carry no modulation: measured on them, the spur would vanish
    beta = 0.04
    rising = pm_edges(beta) + 1e-9
    falling = 1e-9 + (np.arange(len(rising)) + 0.5) / F0
    time, value = clock_waveform(rising, falling)
    edges = crossings(time, value, 0.35)
    assert reference_spur(edges, F_REF).dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert deterministic_jitter(edges, F_REF) == pytest.approx(2 * beta / (2 * np.pi * F0), rel=0.02)
    assert reference_spur(crossings(time, value, 0.35, rising=False), F_REF).dbc < -100


def test_spur_needs_whole_reference_cycles():
    with pytest.raises(MeasurementError, match="256 needed"):
        reference_spur(pm_edges(0.01, cycles=15), F_REF)


def test_spur_rejects_a_clock_not_a_multiple_of_the_reference():
    edges = np.arange(400) / (16.5 * F_REF)
    with pytest.raises(MeasurementError, match="not an integer-N clock"):
        reference_spur(edges, F_REF)


# ---- simulator time and the lock transient plot

def test_ms_per_step_from_rusage_all():
    log = (CASES / "clock.log").read_text()
    seconds = float(re.search(r"Transient analysis time = (\S+)", log).group(1))
    assert ms_per_step(log) == pytest.approx(1e3 * seconds / 155)


def test_ms_per_step_takes_the_last_report():
    log = (CASES / "two_runs.log").read_text()
    seconds = [float(value) for value in re.findall(r"Transient analysis time = (\S+)", log)]
    assert re.findall(r"Accepted timepoints = (\d+)", log) == ["1065", "5190", "4125"]
    assert ms_per_step(log) == pytest.approx(1e3 * seconds[-1] / 4125)


def test_ms_per_step_without_rusage_raises():
    log = (CASES / "clock.log").read_text()
    with pytest.raises(MeasurementError):
        ms_per_step(re.sub(r"Accepted timepoints.*", "", log))
    with pytest.raises(MeasurementError):
        ms_per_step("")


def test_lock_transient_png(tmp_path):
    errors = 40 * np.exp(-np.arange(60) / 12) * np.cos(np.arange(60) / 3) * PS
    ref, fb = ref_and_fb(errors)
    path = lock_transient_png(ref, fb, tmp_path / "lock.png", title="synthetic")
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 2_000 < len(data) < 200_000
