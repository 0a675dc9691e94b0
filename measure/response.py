"""Closed-loop bandwidth and peaking from the phase errors after a REF phase step."""

import math
from dataclasses import dataclass

import numpy as np

from .error import MeasurementError

# errors averaged for the final value, and how close to it each must lie
SETTLED_TAIL = 16
SETTLED_BAND = 0.02

# FB has not moved yet at the step's edge, so the error before it must lie near the final value
AT_REST = 0.1

# frequencies of the transform, in reference frequencies, up to where H repeats
POINTS = 4000
LOWEST = 1e-5


@dataclass(frozen=True)
class Response:
    bandwidth_hz: float
    peaking_db: float


def step_response_figures(errors, step_at, period, tail=SETTLED_TAIL):
    """-3 dB bandwidth and peaking of FB phase on REF phase from one phase error a reference
    cycle, FB minus REF, with REF stepped late from edge step_at on.

    The final value is the mean of the last tail errors, and the step is the final value less
    errors[step_at], which must be positive since REF comes late. FB's shift is then
    y_k = (errors[k] - errors[step_at]) / step for k >= step_at, 0 at the step and settling at 1,
    and the loop's response at the REF edges is

        H(e^(j 2pi f T)) = sum over k > step_at of (y_k - y_(k-1)) e^(-j 2pi f (k - step_at) T)

    taken up to f = 1/2T. The bandwidth is the first fall of |H| below 1/sqrt(2) above its peak,
    interpolated in log frequency, and the peaking is the largest |H| in dB.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise MeasurementError("phase errors must be one series")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("phase errors hold a value that is not a finite number")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise MeasurementError(f"the reference period must be positive, not {period!r}")
    if not 1 <= step_at < len(errors) - 2 * tail:
        raise MeasurementError(f"{len(errors)} errors are too few for a step at {step_at} and a settled tail of {tail}")

    final = float(np.mean(errors[-tail:]))
    step = final - errors[step_at]
    scale = max(abs(step), np.max(np.abs(errors - final)))
    if scale == 0 or abs(step) < 1e-3 * scale or abs(step) < 1e-16:
        raise MeasurementError("no step at the step's edge in the phase error series")
    if step < 0:
        raise MeasurementError("FB minus REF rises at the step, where a late REF makes it fall: "
                               "REF and FB swapped, or the sign of the series")
    if abs(errors[step_at - 1] - final) > AT_REST * step:
        raise MeasurementError(f"the error before edge {step_at} lies {(errors[step_at - 1] - final) / step:+.0%} of "
                               "the step from the final value: the step is not at that edge, or the loop was moving")
    shift = (errors[step_at:] - errors[step_at]) / step
    if np.max(np.abs(shift[-tail:] - 1)) > SETTLED_BAND:
        raise MeasurementError(f"the phase error has not settled within {SETTLED_BAND:.0%} of the step over "
                               f"its last {tail} cycles")

    # H at the REF edges from FB's steps
    impulse = np.diff(shift)
    lags = np.arange(1, len(shift))
    freq = np.logspace(math.log10(LOWEST), math.log10(0.5), POINTS) / period
    response = np.abs(np.exp(-2j * np.pi * np.outer(freq * period, lags)) @ impulse)
    return Response(bandwidth(freq, response), float(20 * np.log10(np.max(response))))


def bandwidth(freq, response):
    level = 1 / math.sqrt(2)
    top = int(np.argmax(response))
    below = np.nonzero(response[top:] < level)[0]
    if len(below) == 0:
        raise MeasurementError("the response does not fall 3 dB below half the reference frequency")
    k = top + int(below[0])
    if k == 0:
        raise MeasurementError("the response is 3 dB down already at the lowest frequency")
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = response[k - 1], response[k]
    return math.exp(x0 + (y0 - level) / (y0 - y1) * (x1 - x0))
