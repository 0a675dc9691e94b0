import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bandbits
from measure import MeasurementError


def test_sensitivity_of_a_known_slope():
    assert bandbits.sensitivity(4.0, 4.004, 0.04) == pytest.approx(100.0)


def test_sensitivity_keeps_its_sign_in_either_order():
    assert bandbits.sensitivity(4.004, 4.0, 0.04) == pytest.approx(-100.0)


def test_sensitivity_scales_with_the_move():
    assert bandbits.sensitivity(4.0, 4.004, 0.02) == pytest.approx(2 * bandbits.sensitivity(4.0, 4.004, 0.04))


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        bandbits.sensitivity(4.0, float("nan"), 0.04)
    with pytest.raises(MeasurementError):
        bandbits.sensitivity(4.0, 4.1, 0.0)
    with pytest.raises(MeasurementError):
        bandbits.sensitivity(0.0, 4.1, 0.04)


def test_detrending_removes_a_straight_drift():
    times = [0.0, 1.0, 2.0, 3.0]
    ghz = [4.0, 4.001 + 0.0005, 4.0 + 0.001, 4.0015]
    flat = bandbits.detrended(times, ghz)
    assert flat[0] == pytest.approx(4.0) and flat[-1] == pytest.approx(4.0)
    assert flat[1] == pytest.approx(4.001)
    assert flat[2] == pytest.approx(4.0)


def test_detrending_refuses_garbled_windows():
    with pytest.raises(MeasurementError):
        bandbits.detrended([0.0, 2.0, 1.0], [4.0, 4.0, 4.0])
    with pytest.raises(MeasurementError):
        bandbits.detrended([0.0, 1.0, 2.0], [4.0, float("nan"), 4.0])
