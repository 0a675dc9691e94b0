"""Time-interval error of a locked clock's edges against a straight line."""

from dataclasses import dataclass

import numpy as np

from .error import MeasurementError


@dataclass
class TimeIntervalError:
    ideal: np.ndarray       # fitted edge times t0 + k T (s)
    error: np.ndarray       # t_k - ideal_k (s), positive for a late edge
    period: float           # fitted output period T (s)
    per_cycle: int          # output edges per reference cycle, N

    @property
    def phase(self):
        """The error as output phase in radians, 2 pi error / T."""
        return 2 * np.pi * self.error / self.period


def time_interval_error(edges, f_ref, cycles=16):
    """TIE of the last cycles * N rising edges, which span exactly cycles reference periods.

    The straight line is fitted to the mean edge time of every run of N consecutive edges. A
    mean over one reference period cancels f_ref and each of its harmonics exactly, so the line
    takes out the frequency offset alone; a plain fit to the edges would tilt with the spur
    itself and widen the peak-to-peak by 5% over 16 cycles.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 3 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase, at least three of them")
    periods = f_ref * np.median(np.diff(edges))
    per_cycle = int(round(1 / periods))
    if per_cycle < 2 or abs(per_cycle * periods - 1) > 0.01:
        raise MeasurementError(f"{1 / periods:.3f} output edges per reference cycle: not an integer-N clock")
    count = cycles * per_cycle
    if len(edges) < count:
        raise MeasurementError(f"{len(edges)} edges, {count} needed for {cycles} reference cycles")

    times = edges[-count:]
    origin = times[0]
    index = np.arange(count)
    means = np.convolve(times - origin, np.ones(per_cycle) / per_cycle, mode="valid")
    centres = index[:len(means)] + (per_cycle - 1) / 2
    period, offset = np.polyfit(centres, means, 1)
    ideal = origin + offset + period * index
    return TimeIntervalError(ideal, times - ideal, period, per_cycle)


def deterministic_jitter(edges, f_ref, cycles=16):
    """Peak-to-peak TIE (s) over the last cycles reference cycles.

    Transistors are silent in an ngspice transient, so in such a run every bit of the TIE is
    deterministic (reference feedthrough, supply coupling, settling left over) and none of it
    is random jitter.
    """
    tie = time_interval_error(edges, f_ref, cycles)
    return float(np.max(tie.error) - np.min(tie.error))
