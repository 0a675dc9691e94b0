import numpy as np
import pytest

from measure import MeasurementError, correction, counts, drift, frequency

T_REF = 4e-9
PS = 1e-12


def ref_and_fb(errors):
    """REF edges and FB edges at the given errors, with one more FB edge either side, as a run has."""
    ref = np.arange(len(errors)) * T_REF + 1e-9
    fb = ref + np.asarray(errors)
    return ref, np.concatenate([[fb[0] - T_REF], fb, [fb[-1] + T_REF]])


# ---- drift of the locked run

def test_drift_of_a_ramp():
    # 0.5 ps a cycle over ten cycles: the last four average 3.5 ps above the first four
    ref, fb = ref_and_fb(np.arange(11) * 0.5 * PS - 2 * PS)
    assert drift(ref, fb, cycles=10, group=4) == pytest.approx(3.5 * PS)


def test_drift_keeps_its_sign():
    ref, fb = ref_and_fb(-np.arange(11) * 0.5 * PS)
    assert drift(ref, fb, cycles=10, group=4) == pytest.approx(-3.5 * PS)


def test_drift_of_a_settled_run_is_its_ripple_alone():
    errors = np.full(11, -3 * PS)
    errors[5] = 4 * PS
    ref, fb = ref_and_fb(errors)
    assert drift(ref, fb, cycles=10, group=4) == pytest.approx(0, abs=1e-18)


def test_drift_takes_the_last_cycles():
    errors = np.concatenate([np.full(5, 20 * PS), np.full(11, 1 * PS)])
    ref, fb = ref_and_fb(errors)
    assert drift(ref, fb, cycles=10, group=4) == pytest.approx(0, abs=1e-18)
    assert drift(ref, fb, cycles=15, group=4) == pytest.approx(-19 * PS)


def test_drift_needs_two_groups():
    ref, fb = ref_and_fb(np.zeros(11))
    with pytest.raises(MeasurementError, match="two groups"):
        drift(ref, fb, cycles=5, group=4)


def test_drift_without_fb_raises():
    ref, _ = ref_and_fb(np.zeros(11))
    with pytest.raises(MeasurementError):
        drift(ref, [], cycles=10)


# ---- the correction after a REF step

def test_correction_of_a_late_ref():
    # REF 20 ps late at edge 6: FB leads by 20 ps there, then the loop takes back 3 and 3.5 ps
    errors = np.full(10, 1 * PS)
    errors[6:] = [-19 * PS, -16 * PS, -12.5 * PS, -9 * PS]
    ref, fb = ref_and_fb(errors)
    assert correction(ref, fb, ref[6], after=2) == pytest.approx(6.5 * PS)


def test_correction_of_the_wrong_sign_is_negative():
    errors = np.full(10, 1 * PS)
    errors[6:] = [-19 * PS, -22 * PS, -25 * PS, -28 * PS]
    ref, fb = ref_and_fb(errors)
    assert correction(ref, fb, ref[6], after=2) == pytest.approx(-6 * PS)


def test_correction_needs_the_edges_after_the_step():
    ref, fb = ref_and_fb(np.zeros(10))
    with pytest.raises(MeasurementError, match="needed"):
        correction(ref, fb, ref[8], after=2)
    with pytest.raises(MeasurementError, match="no REF edge"):
        correction(ref, fb, ref[3] + T_REF / 2)


# ---- ring cycles per FB cycle

def test_counts_of_a_divider_by_16():
    ring = 0.3e-9 + np.arange(200) / 4e9
    fb = ring[5::16][:10] + 30 * PS
    np.testing.assert_array_equal(counts(fb, ring), np.full(9, 16))


def test_counts_find_a_slipped_cycle():
    ring = 0.3e-9 + np.arange(200) / 4e9
    fb = ring[[5, 21, 36, 52, 68]] + 30 * PS
    np.testing.assert_array_equal(counts(fb, ring), [16, 15, 16, 16])


def test_counts_need_the_ring_over_fb():
    ring = 0.3e-9 + np.arange(100) / 4e9
    fb = 0.3e-9 + np.arange(1, 10) * T_REF
    with pytest.raises(MeasurementError, match="does not cover"):
        counts(fb, ring)


# ---- ring frequency before closing


def test_frequency_of_a_clean_clock():
    ring = 0.1e-9 + np.arange(60) / 4.0004e9
    assert frequency(ring, 3e-9, 9e-9) == pytest.approx(4.0004e9, rel=1e-9)


def test_frequency_is_not_thrown_by_one_late_edge():
    ring = 0.1e-9 + np.arange(60) / 4e9
    late = ring.copy()
    late[np.searchsorted(ring, 9e-9) - 1] += 0.2 * PS
    inside = late[(late >= 3e-9) & (late <= 9e-9)]
    count = (len(inside) - 1) / (inside[-1] - inside[0])
    assert abs(frequency(late, 3e-9, 9e-9) / 4e9 - 1) < abs(count / 4e9 - 1) / 2


def test_frequency_counts_only_inside_its_window():
    ring = np.concatenate([0.1e-9 + np.arange(12) / 3.9e9, 0.1e-9 + 12 / 3.9e9 + np.arange(1, 40) / 4e9])
    assert frequency(ring, 4e-9, 9e-9) == pytest.approx(4e9, rel=1e-9)


def test_frequency_needs_edges_in_its_window():
    ring = 0.1e-9 + np.arange(20) / 4e9
    with pytest.raises(MeasurementError, match="needed"):
        frequency(ring, 10e-9, 12e-9)
