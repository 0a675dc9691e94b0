"""Phase error and division ratio of the locked loop, from rising-edge times in seconds."""

import numpy as np

from .error import MeasurementError


def judged(ref, other, cycles):
    """The last cycles + 1 REF edges (cycles whole reference cycles) that other's edges bracket."""
    ref = increasing(ref, "REF")
    other = increasing(other, "the compared clock")
    inside = ref[(ref >= other[0]) & (ref <= other[-1])]
    if len(inside) < cycles + 1:
        raise MeasurementError(f"{len(inside)} REF edges inside the compared clock's record, "
                               f"{cycles + 1} needed for {cycles} cycles")
    return inside[-(cycles + 1):]


def phase_errors(ref, fb):
    """t_FB - t_REF at every REF edge inside FB's record, pairing each with the nearest FB edge.

    Positive when FB lags REF. Returns the REF edge times and the errors.
    """
    ref = increasing(ref, "REF")
    fb = increasing(fb, "FB")
    ref = ref[(ref >= fb[0]) & (ref <= fb[-1])]
    if len(ref) == 0:
        raise MeasurementError("no REF edge inside FB's record")
    after = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    before = after - 1
    nearest = np.where(fb[after] - ref < ref - fb[before], after, before)
    return ref, fb[nearest] - ref


def lock_error(ref, fb, cycles=16):
    """The phase error of largest magnitude over the last cycles reference cycles, sign kept."""
    window = judged(ref, fb, cycles)
    _, errors = phase_errors(window, fb)
    return float(errors[np.argmax(np.abs(errors))])


def ratio(ref, ring, cycles=16):
    """Ring (or CKOUT) cycles per reference cycle over the last cycles reference cycles.

    The ring's cycle count is interpolated linearly between its edges at the window's first
    and last REF edge.
    """
    window = judged(ref, ring, cycles)
    count = np.interp(window[[0, -1]], increasing(ring, "the ring"), np.arange(len(ring)))
    return float(count[1] - count[0]) / cycles


def frequency(edges, start, stop, least=8):
    """Frequency of the edges inside [start, stop], the least-squares slope of edge index against
    time, so that one edge's interpolation error moves it far less than in a first-to-last count."""
    edges = increasing(edges, "the clock")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise MeasurementError(f"{len(inside)} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                               f"{least} needed")
    slope = np.polyfit(inside - inside[0], np.arange(len(inside)), 1)[0]
    return float(slope)


def increasing(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise MeasurementError(f"{name}: fewer than two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name}: edge times do not increase")
    return edges


def drift(ref, fb, cycles=10, group=4):
    """Mean phase error over the last group REF edges of the last cycles reference cycles, less the
    mean over the first group; positive when FB falls further behind REF."""
    window = judged(ref, fb, cycles)
    if 2 * group > len(window):
        raise MeasurementError(f"{len(window)} REF edges, {2 * group} needed for two groups of {group}")
    _, errors = phase_errors(window, fb)
    return float(np.mean(errors[-group:]) - np.mean(errors[:group]))


def correction(ref, fb, at, after=2):
    """The phase error after REF edges past the REF edge at time at, less the error at that edge.

    After REF is made late by a step, FB leads by the step at that edge, so a loop that corrects
    with the right sign gives a positive value.
    """
    times, errors = phase_errors(ref, fb)
    index = int(np.argmin(np.abs(times - at)))
    if abs(times[index] - at) > 5e-12:
        raise MeasurementError(f"no REF edge at {at * 1e9:.4f} ns inside FB's record")
    if index + after >= len(times):
        raise MeasurementError(f"{len(times) - index - 1} REF edges after the one at {at * 1e9:.4f} ns, {after} needed")
    return float(errors[index + after] - errors[index])


def counts(fb, ring):
    """Ring rising edges in each interval between two consecutive FB rising edges."""
    fb = increasing(fb, "FB")
    ring = increasing(ring, "the ring")
    if ring[0] > fb[0] or ring[-1] < fb[-1]:
        raise MeasurementError("the ring's record does not cover FB's")
    return np.diff(np.searchsorted(ring, fb, side="right"))
