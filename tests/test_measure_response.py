import math

import numpy as np
import pytest

from measure import MeasurementError, Response, step_response_figures

T_REF = 4e-9
STEP_AT = 4


def errors_of(shift, step=50e-12, final=-2e-12, step_at=STEP_AT):
    """FB minus REF for FB's shift y_k (0 at the step, settling at 1) after REF steps late."""
    return np.concatenate([np.full(step_at, final), final - step * (1 - np.asarray(shift))])


def filtered(numerator, denominator, cycles):
    """FB's shift after a unit REF step through H(z) = numerator(z^-1) / denominator(z^-1)."""
    out = np.zeros(cycles)
    for k in range(cycles):
        acc = sum(b for i, b in enumerate(numerator) if k - i >= 0)
        acc -= sum(a * out[k - i] for i, a in enumerate(denominator[1:], 1) if k - i >= 0)
        out[k] = acc / denominator[0]
    return out


def first_order(a, cycles=300):
    """H(z) = a z^-1 / (1 - (1 - a) z^-1): y_k = 1 - (1 - a)^k; -3 dB where
    cos(2 pi f T) = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a))."""
    shift = 1 - (1 - a) ** np.arange(cycles)
    corner = math.acos((1 + (1 - a) ** 2 - 2 * a ** 2) / (2 * (1 - a))) / (2 * math.pi * T_REF)
    return shift, corner


def second_order(cycles=400):
    """The charge-pump loop with R1 and C1 alone, sampled: G(z) = g z^-1 (1 - r z^-1) / (1 - z^-1)^2,
    closed as H = G / (1 + G), and its -3 dB and peak straight from H on a fine grid."""
    g, r = 0.09, 0.93
    numerator = [0.0, g, -g * r]
    denominator = [1.0, -2 + g, 1 - g * r]
    theta = np.linspace(1e-6, math.pi, 400001)
    z = np.exp(-1j * theta)
    response = np.abs((g * z - g * r * z ** 2) / (1 + (-2 + g) * z + (1 - g * r) * z ** 2))
    top = int(np.argmax(response))
    k = top + int(np.nonzero(response[top:] < 1 / math.sqrt(2))[0][0])
    return filtered(numerator, denominator, cycles), theta[k] / (2 * math.pi * T_REF), 20 * math.log10(response[top])


@pytest.mark.parametrize("a", [0.08, 0.2])
def test_first_order_loop_gives_its_corner_and_no_peaking(a):
    shift, corner = first_order(a)
    found = step_response_figures(errors_of(shift), STEP_AT, T_REF)
    assert isinstance(found, Response)
    assert found.bandwidth_hz == pytest.approx(corner, rel=2e-3)
    assert found.peaking_db == pytest.approx(0, abs=0.01)


def test_second_order_loop_gives_its_corner_and_peak():
    shift, corner, peak = second_order()
    assert peak > 1
    found = step_response_figures(errors_of(shift), STEP_AT, T_REF)
    assert found.bandwidth_hz == pytest.approx(corner, rel=2e-3)
    assert found.peaking_db == pytest.approx(peak, abs=0.02)


def test_bandwidth_scales_with_the_reference_period():
    shift, corner = first_order(0.08)
    errors = errors_of(shift)
    normal = step_response_figures(errors, STEP_AT, T_REF)
    slow = step_response_figures(errors, STEP_AT, 2 * T_REF)
    assert slow.bandwidth_hz == pytest.approx(normal.bandwidth_hz / 2, rel=1e-3)

    # the loop of twice the corner, by bisection on a, measures twice
    low, high = 0.08, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if first_order(middle)[1] < 2 * corner else (low, middle)
    faster, _ = first_order(low)
    found = step_response_figures(errors_of(faster), STEP_AT, T_REF)
    assert found.bandwidth_hz == pytest.approx(2 * normal.bandwidth_hz, rel=4e-3)


@pytest.mark.parametrize("step, final", [(50e-12, -2e-12), (1e-12, 3e-12)])
def test_step_size_and_static_error_do_not_matter(step, final):
    shift, _, _ = second_order()
    reference = step_response_figures(errors_of(shift), STEP_AT, T_REF)
    found = step_response_figures(errors_of(shift, step=step, final=final), STEP_AT, T_REF)
    assert found.bandwidth_hz == pytest.approx(reference.bandwidth_hz, rel=1e-9)
    assert found.peaking_db == pytest.approx(reference.peaking_db, rel=1e-9)


def test_reversed_sign_fails():
    shift, _, _ = second_order()
    with pytest.raises(MeasurementError, match="swapped"):
        step_response_figures(-errors_of(shift), STEP_AT, T_REF)


@pytest.mark.parametrize("moved", [-1, 1])
def test_step_edge_off_by_one_fails(moved):
    shift, _, _ = second_order()
    with pytest.raises(MeasurementError):
        step_response_figures(errors_of(shift), STEP_AT + moved, T_REF)


def test_short_unsettled_or_garbled_series_fails():
    shift, _, _ = second_order()
    good = errors_of(shift)
    with pytest.raises(MeasurementError, match="too few"):
        step_response_figures(good[:STEP_AT + 20], STEP_AT, T_REF)
    with pytest.raises(MeasurementError, match="settled"):
        step_response_figures(errors_of(second_order(cycles=60)[0]), STEP_AT, T_REF)
    garbled = good.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        step_response_figures(garbled, STEP_AT, T_REF)
    with pytest.raises(MeasurementError, match="no step"):
        step_response_figures(np.full(300, -2e-12), STEP_AT, T_REF)
    with pytest.raises(MeasurementError):
        step_response_figures(np.stack([good, good]), STEP_AT, T_REF)
    with pytest.raises(MeasurementError):
        step_response_figures([], STEP_AT, T_REF)
    with pytest.raises(MeasurementError, match="period"):
        step_response_figures(good, STEP_AT, 0.0)
    with pytest.raises((MeasurementError, ValueError)):
        step_response_figures(["a"] * 300, STEP_AT, T_REF)
