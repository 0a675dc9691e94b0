import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("divbench", Path(__file__).resolve().parent.parent / "benches" / "div.py")
divbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divbench)


def clock_and_output(ratios, period=100e-12, points=50):
    """A square clock and an output that rises a fixed delay after every ratios[k]-th clock edge."""
    cycles = sum(ratios) + 5
    time = np.arange(cycles * points) * period / points
    clock = np.where((time / period) % 1 < 0.5, 0.7, 0.0)
    output = np.zeros_like(time)
    edge = 2
    for ratio in ratios:
        start = (edge + 0.2) * period
        output[(time >= start) & (time < start + period)] = 0.7
        edge += ratio
    return time, clock, output


def test_crossing_of_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    wave = np.clip((time - 0.3e-9) / 0.2e-9, 0, 1) * 0.7
    assert divbench.crossings(time, wave, 0.35) == pytest.approx([0.4e-9], abs=1e-15)
    assert len(divbench.crossings(time, wave[::-1], 0.35)) == 0


def test_counts_a_steady_ratio():
    time, clock, output = clock_and_output([13] * 6)
    periods = divbench.counts(divbench.crossings(time, clock, 0.35), divbench.crossings(time, output, 0.35))
    assert periods.tolist() == [13] * 5


@pytest.mark.parametrize("ratios", [[12, 14] * 3, [14, 12] * 3])
def test_counts_a_wrong_ratio_in_either_order(ratios):
    time, clock, output = clock_and_output(ratios)
    periods = divbench.counts(divbench.crossings(time, clock, 0.35), divbench.crossings(time, output, 0.35))
    assert sorted(set(periods.tolist())) == [12, 14]


def test_swapped_clock_and_output_do_not_count_n():
    time, clock, output = clock_and_output([16] * 4)
    periods = divbench.counts(divbench.crossings(time, output, 0.35), divbench.crossings(time, clock, 0.35))
    assert 16 not in periods.tolist()


def test_a_clock_at_twice_the_rate_counts_twice():
    time, clock, output = clock_and_output([12] * 4, period=100e-12)
    fast = np.where((time / 50e-12) % 1 < 0.5, 0.7, 0.0)
    periods = divbench.counts(divbench.crossings(time, fast, 0.35), divbench.crossings(time, output, 0.35))
    assert periods.tolist() == [24] * 3


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(divbench.SimulationFailed):
        divbench.load(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.2\n1 x 3\n")
    with pytest.raises(divbench.SimulationFailed):
        divbench.load(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0 0\n")
    with pytest.raises(divbench.SimulationFailed):
        divbench.load(short)
