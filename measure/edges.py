"""Level crossings of a sampled waveform."""

import numpy as np

from .error import MeasurementError


def crossings(time, value, level, rising=True, least=2, hysteresis=0.0):
    """Times at which value crosses level, rising or falling, linearly interpolated.

    A rising crossing is a step from below level to level or above it (falling the mirror).
    With hysteresis h, a crossing counts only once the waveform has been beyond level - h
    (level + h when falling) since the last one, so ringing at the level is one edge.
    Fewer than least crossings raise MeasurementError.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be vectors of one length")
    threshold = level
    if not rising:
        value, level = -value, -level

    below = value < level
    steps = np.flatnonzero(below[:-1] & ~below[1:])
    if hysteresis > 0:
        armed = np.flatnonzero(value < level - hysteresis)
        kept, last = [], -1
        for step in steps:
            # an arming sample after the last kept edge and at or before this step
            first = np.searchsorted(armed, last + 1)
            if first < len(armed) and armed[first] <= step:
                kept.append(step)
                last = step
        steps = np.array(kept, dtype=int)

    fraction = (level - value[steps]) / (value[steps + 1] - value[steps])
    edges = time[steps] + fraction * (time[steps + 1] - time[steps])
    if len(edges) < least:
        kind = "rising" if rising else "falling"
        raise MeasurementError(f"{len(edges)} {kind} crossings of {threshold:g}, at least {least} needed")
    return edges


def rise_slew(time, value, vdd):
    """Slew (V/s) of the rising edges from 20% to 80% of VDD, over the median edge."""
    low = crossings(time, value, 0.2 * vdd, least=1)
    high = crossings(time, value, 0.8 * vdd, least=1)
    spans = [high[high > t][0] - t for t in low if np.any(high > t)]
    if not spans:
        raise MeasurementError("no rising edge from 20% to 80%")
    return 0.6 * vdd / float(np.median(spans))
