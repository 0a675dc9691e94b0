import math

import numpy as np
import pytest

from model import loop, noise, params, sources
from tests.test_model_params import CASE

TYPICAL = CASE.parent.parent.parent / "model" / "tables" / "tt.json"


def test_flat_phase_noise_integrates_to_its_known_jitter():
    freq = np.logspace(4, 8, 301)
    jitter = noise.integrated_jitter(freq, np.full(len(freq), -100.0), 4e9)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 4e9)
    assert jitter == pytest.approx(expected, rel=1e-9)
    assert jitter == pytest.approx(5.627e-12, rel=1e-3)


def test_integration_fails_on_garbled_input():
    freq = np.logspace(4, 8, 11)
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq[::-1], np.full(11, -100.0), 4e9)
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, np.full(10, -100.0), 4e9)
    level = np.full(11, -100.0)
    level[3] = np.nan
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, level, 4e9)


def test_budget_carries_each_source_through_its_transfer():
    table = params.load(CASE)
    result = noise.budget(table)

    # reference in band: -150 dBc/Hz times N^2
    assert result.dbc_hz["reference"][0] == pytest.approx(-150 + 20 * math.log10(16), abs=0.05)

    # ring and vi pass far above the loop's bandwidth, and are suppressed well inside it
    ring = np.interp(np.log(100e6), np.log(table.noise.freq_hz), table.noise.ring_dbc_hz)
    assert result.dbc_hz["ring"][-1] == pytest.approx(ring, abs=1.0)
    assert result.dbc_hz["ring"][0] < np.interp(np.log(1e4), np.log(table.noise.freq_hz), table.noise.ring_dbc_hz) - 40
    vi = np.exp(np.interp(np.log(100e6), np.log(table.noise.freq_hz), np.log(table.noise.vi_a2_hz)))
    expected = 10 * math.log10(vi * table.noise.ring_hz_per_a ** 2 / 1e8 ** 2 / 2)
    assert result.dbc_hz["vi"][-1] == pytest.approx(expected, abs=1.0)

    # buffer jitter is white at the output
    buffer = 10 * math.log10((2 * math.pi * 4e9 * 0.1e-12) ** 2 / 4e9)
    assert result.dbc_hz["buffer"] == pytest.approx(buffer)

    # the total is the sum of the sources
    total = 10 * np.log10(sum(10 ** (level / 10) for level in result.dbc_hz.values()))
    assert result.total_dbc_hz == pytest.approx(total)
    assert result.total_jitter_s ** 2 == pytest.approx(sum(j ** 2 for j in result.jitter_s.values()), rel=1e-6)


def test_budget_fails_when_the_noise_grid_falls_short(tmp_path):
    import dataclasses
    table = params.load(CASE)
    short = dataclasses.replace(table.noise, freq_hz=table.noise.freq_hz * 100)
    with pytest.raises(ValueError, match="does not cover"):
        noise.budget(dataclasses.replace(table, noise=short))


def test_plot_writes_a_png(tmp_path):
    result = noise.budget(params.load(CASE))
    path = tmp_path / "noise.png"
    noise.plot(result, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_filter_transfers_match_a_nodal_solution():
    from model.loop import LoopFilter
    r1, c1, c2, r3, c3 = 4.9e3, 33e-12, 0.95e-12, 6e3, 0.35e-12
    for f in (1e5, 1e7, 1e8):
        s = 2j * math.pi * f
        conductance = np.array([[s * c2 + 1 / r1 + 1 / r3, -1 / r1, -1 / r3],
                                [-1 / r1, 1 / r1 + s * c1, 0],
                                [-1 / r3, 0, 1 / r3 + s * c3]])
        pump = np.linalg.solve(conductance, [1, 0, 0])[2]
        series_r1 = np.linalg.solve(conductance, [1 / r1, -1 / r1, 0])[2]
        series_r3 = np.linalg.solve(conductance, [1 / r3, 0, -1 / r3])[2]
        found = noise.filter_transfers(LoopFilter(r1, c1, c2, r3, c3), s)
        assert abs(found["pump"]) == pytest.approx(abs(pump), rel=1e-9)
        assert abs(found["R1"]) == pytest.approx(abs(series_r1), rel=1e-9)
        assert abs(found["R3"]) == pytest.approx(abs(series_r3), rel=1e-9)


def test_plant_in_lock_carries_the_budget_at_the_pfd():
    table = params.load(TYPICAL)
    expected = noise.pfd_error(table).total_sigma_s
    errors = loop.locked_errors(table, cycles=16384, seed=3)
    assert np.mean(errors) == pytest.approx(table.static_error_s, abs=0.2e-12)
    assert np.std(errors) == pytest.approx(expected, rel=0.15)
    assert 1.5e-12 < expected < 4e-12


def test_pfd_error_takes_each_source_through_its_own_path():
    table = params.load(TYPICAL)
    result = noise.pfd_error(table)
    assert result.sigma_s["buffer"] == 0.0

    # the reference's white jitter passes the high-pass nearly whole, a little raised by its peak
    reference = math.sqrt(10 ** (-15) * table.f_ref_hz) / (2 * math.pi * table.f_ref_hz)
    assert 0.95 * reference < result.sigma_s["reference"] < 1.15 * reference
    assert result.total_sigma_s ** 2 == pytest.approx(sum(value ** 2 for value in result.sigma_s.values()))


def test_plant_without_noise_needs_no_noise_table():
    import dataclasses
    from model.plant import Controls, Plant
    table = dataclasses.replace(params.load(CASE), noise=None)
    plant = Plant(table, noise=False)
    plant.preset_lock(6, 16)
    for _ in range(8):
        assert plant.cycle(Controls(en_bias=True, en_ring=True, rstn=True, band=6, code=28, n=16)).error is not None


def welch(series, period, segment=16384):
    """One-sided PSD of a series, averaged over half-overlapping Hann segments."""
    window = np.hanning(segment)
    starts = range(0, len(series) - segment + 1, segment // 2)
    spectra = [np.abs(np.fft.rfft(window * (series[k:k + segment] - np.mean(series[k:k + segment])))) ** 2
               for k in starts]
    scale = 2 * period / np.sum(window ** 2)
    return np.fft.rfftfreq(segment, period), scale * np.mean(spectra, axis=0)


def test_shaped_series_has_its_white_and_flicker_density():
    period = 4e-9
    freq = np.logspace(3, 9, 61)
    white, corner = 1e-20, 1e6
    density = white * (1 + corner / freq)
    series = sources.Shaped(freq, density, period, np.random.default_rng(1))
    assert np.max(np.abs(10 * np.log10(series.fitted))) < 0.5

    # a factor of 2 anywhere in the band would show, well outside the estimate's scatter
    values = np.array([series.draw(period) for _ in range(1 << 18)])
    found_freq, found = welch(values, period)
    for f in (1e5, 1e6, 1e7, 5e7):
        near = (found_freq > f / 1.25) & (found_freq < f * 1.25)
        wanted = np.mean(white * (1 + corner / found_freq[near]))
        assert 10 * np.log10(np.mean(found[near]) / wanted) == pytest.approx(0, abs=1.5), f


def test_shaped_series_is_reproducible_and_refuses_a_short_grid():
    freq = np.logspace(3, 9, 61)
    first = sources.Shaped(freq, np.full(61, 1e-20), 4e-9, np.random.default_rng(2))
    second = sources.Shaped(freq, np.full(61, 1e-20), 4e-9, np.random.default_rng(2))
    assert [first.draw(4e-9) for _ in range(5)] == [second.draw(4e-9) for _ in range(5)]
    assert first.white == pytest.approx(1e-20, rel=1e-6)
    with pytest.raises(ValueError, match="does not cover"):
        sources.Shaped(np.logspace(5, 9, 41), np.full(41, 1e-20), 4e-9, np.random.default_rng(2))
    with pytest.raises(ValueError):
        sources.Shaped(freq, np.full(61, np.nan), 4e-9, np.random.default_rng(2))


RATE = 250e6
TABLES = CASE.parent.parent.parent / "model" / "tables"


def white(top, level=1e-30):
    freq = np.linspace(1.0, top, 2001)
    return freq, np.full(freq.size, level)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_error_series_carries_the_budget_sigma(corner):
    table = params.load(TABLES / f"{corner}.json")
    budget = noise.pfd_error(table)
    series = noise.gaussian_series(budget.freq_hz, budget.total_density(), table.t_ref, 2 ** 20, seed=1)
    assert np.std(series) == pytest.approx(budget.total_sigma_s, rel=0.10)
    assert abs(np.mean(series)) < 0.01 * budget.total_sigma_s


def test_white_density_gives_its_known_sigma():
    freq, density = white(RATE / 2)
    series = noise.gaussian_series(freq, density, 1 / RATE, 2 ** 16, seed=2)
    assert np.std(series) == pytest.approx(math.sqrt(1e-30 * RATE / 2), rel=0.02)


def test_density_above_half_the_rate_folds_into_the_series():
    # white up to twice the rate: four times the power of the sampled band alone
    freq, density = white(2 * RATE)
    series = noise.gaussian_series(freq, density, 1 / RATE, 2 ** 16, seed=3)
    assert np.std(series) == pytest.approx(math.sqrt(1e-30 * 2 * RATE), rel=0.02)

    # a narrow band at 0.9 of the rate lands at 0.1 of it
    freq = np.linspace(1e6, 249e6, 2001)
    density = np.where(np.abs(freq - 225e6) < 1e6, 1e-30, 0.0)
    bins, level = noise.folded(freq, density, 1 / RATE, 2 ** 12)
    assert np.sum(bins * level) / np.sum(level) == pytest.approx(25e6, abs=0.1e6)


def test_slow_density_correlates_from_cycle_to_cycle_and_white_does_not():
    freq = np.logspace(3, 8.1, 2001)
    slow = np.where(freq < 100e3, 1e-24, 0.0)
    series = noise.gaussian_series(freq, slow, 1 / RATE, 2 ** 16, seed=4)
    assert np.corrcoef(series[:-1], series[1:])[0, 1] > 0.99

    freq, density = white(RATE / 2)
    series = noise.gaussian_series(freq, density, 1 / RATE, 2 ** 16, seed=4)
    assert abs(np.corrcoef(series[:-1], series[1:])[0, 1]) < 0.02


def test_error_series_fails_on_a_bad_density():
    freq, density = white(RATE / 2)
    for bad in (-1e-30, np.nan):
        garbled = density.copy()
        garbled[100] = bad
        with pytest.raises(ValueError):
            noise.gaussian_series(freq, garbled, 1 / RATE, 2 ** 10, seed=1)
    with pytest.raises(ValueError):
        noise.gaussian_series(freq, density[:-1], 1 / RATE, 2 ** 10, seed=1)
    with pytest.raises(ValueError):
        noise.gaussian_series(freq, None, 1 / RATE, 2 ** 10, seed=1)

    budget = noise.pfd_error(params.load(TYPICAL))
    del budget.density_s2_hz["vi"]
    with pytest.raises(ValueError, match="vi"):
        budget.total_density()
