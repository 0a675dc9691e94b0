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
