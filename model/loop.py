"""Closed-loop bandwidth and peaking, lock time, and the response to a REF phase step."""

import math
from dataclasses import dataclass

import numpy as np

from .control import N_MAX, N_MIN, bring_up, calibrate_from_table
from .plant import Controls, Plant

# analysis grid of the closed-loop response
GRID = np.logspace(4, 9, 2501)

# lock time horizon: well past the specification's 6 us
LOCK_LIMIT_CYCLES = 3000

# step response as the loop bench runs it: REF 50 ps late at cycle 4
STEP_S = 50e-12
STEP_AT = 4
SETTLE_BAND = 0.05
SETTLED_TAIL = 16


class CalibrationFailed(RuntimeError):
    """The band search or the trim fails at some N, so that N has no loop to analyse."""


@dataclass(frozen=True)
class LoopFilter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    @classmethod
    def of(cls, table):
        return cls(table.r1_ohm, table.c1_f, table.c2_f, table.r3_ohm, table.c3_f)

    def impedance(self, s):
        """VCTRL per pump current."""
        branch = 1 / (self.r1 + 1 / (s * self.c1))
        pole = 1 / (self.r3 + 1 / (s * self.c3))
        node = 1 / (s * self.c2 + branch + pole)
        return node / (1 + s * self.r3 * self.c3)


def open_loop(freq, icp, kvco, n, loop_filter, t_ref):
    """L(s) = Icp/2pi Z(s) 2pi Kvco/s 1/N e^(-sT/2), the PFD's sampling as half a cycle's delay."""
    s = 2j * np.pi * np.asarray(freq)
    return icp * kvco * loop_filter.impedance(s) * np.exp(-s * t_ref / 2) / (n * s)


def closed_loop(freq, icp, kvco, n, loop_filter, t_ref):
    gain = open_loop(freq, icp, kvco, n, loop_filter, t_ref)
    return gain / (1 + gain)


def bandwidth_and_peaking(icp, kvco, n, loop_filter, t_ref, freq=GRID):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of FB phase on REF phase.

    icp and kvco may be arrays of the same shape; so are the results.
    """
    icp, kvco = np.broadcast_arrays(np.asarray(icp, float), np.asarray(kvco, float))
    response = np.abs(closed_loop(freq[None, :], icp.reshape(-1, 1), kvco.reshape(-1, 1), n, loop_filter, t_ref))
    peaking = 20 * np.log10(np.max(response, axis=1))

    # first fall below 1/sqrt(2) above the peak, interpolated in log frequency
    level = 1 / math.sqrt(2)
    bandwidth = np.empty(len(response))
    for row, curve in enumerate(response):
        top = int(np.argmax(curve))
        below = np.nonzero(curve[top:] < level)[0]
        if len(below) == 0:
            raise ValueError("closed-loop response never falls 3 dB inside the analysis grid")
        k = top + int(below[0])
        if k == 0:
            raise ValueError("closed-loop response is below -3 dB at the grid's first point")
        x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
        y0, y1 = curve[k - 1], curve[k]
        bandwidth[row] = math.exp(x0 + (y0 - level) / (y0 - y1) * (x1 - x0))
    return bandwidth.reshape(icp.shape), peaking.reshape(icp.shape)


@dataclass
class Sweep:
    bw_min_hz: float
    bw_max_hz: float
    peaking_db: float
    rows: list


def sweep(table, ns=range(N_MIN, N_MAX + 1)):
    """Bandwidth and peaking at every N with the band and code the logic picks there, over every
    VTUNE point of that band (Kvco the table's local slope at each)."""
    loop_filter = LoopFilter.of(table)
    rows = []
    for n in ns:
        chosen = calibrate_from_table(table, n)
        if chosen.failed:
            raise CalibrationFailed(f"calibration fails at N {n} (band {chosen.band})")
        icp = chosen.code * table.iu_a
        kvco = table.gains(chosen.band)
        if np.any(kvco <= 0):
            raise ValueError(f"band {chosen.band} has a gain of zero or below at some VTUNE point")
        bandwidth, peaking = bandwidth_and_peaking(icp, kvco, n, loop_filter, table.t_ref)
        for vtune, k, bw, peak in zip(table.vtune_v, kvco, bandwidth, peaking):
            rows.append((n, chosen.band, chosen.code, float(vtune), float(k), float(bw), float(peak)))
    bw = [row[5] for row in rows]
    return Sweep(min(bw), max(bw), max(row[6] for row in rows), rows)


def lock_time(table, ns=range(N_MIN, N_MAX + 1), seed=1):
    """Bring-up on the plant at each N: reset release to LOCK is lock_cycles reference cycles
    of each result that locked."""
    return {n: bring_up(table, n, LOCK_LIMIT_CYCLES, seed=seed) for n in ns}


def step_response(table, n=16, band=None, code=None, cycles=None, step_s=STEP_S, step_at=STEP_AT):
    """Phase error (FB minus REF) at each REF edge, started in lock, with REF step_s late from
    edge step_at on. Noise is off, so the series is the loop's own response."""
    if band is None or code is None:
        chosen = calibrate_from_table(table, n)
        if chosen.failed:
            raise CalibrationFailed(f"calibration fails at N {n}")
        band = chosen.band if band is None else band
        code = chosen.code if code is None else code
    if cycles is None:
        cycles = step_at + math.ceil(5 * table.r1_ohm * table.c1_f / table.t_ref) + 1
    plant = Plant(table, noise=False)
    plant.preset_lock(band, n)
    ctl = Controls(en_bias=True, en_ring=True, rstn=True, band=band, code=code, n=n)
    errors = []
    for cycle in range(cycles):
        if cycle == step_at - 1:
            plant.delay_ref(step_s)
        out = plant.cycle(ctl)
        if out.error is None:
            raise RuntimeError(f"no PFD pair at REF edge {cycle} of the step response")
        errors.append(out.error)
    return np.array(errors)


def locked_errors(table, n=16, cycles=16384, seed=1, settle=None):
    """Phase error (FB minus REF) at each REF edge of a loop started in lock with every noise
    source of the budget on, after settle cycles (5 R1 C1 by default) have passed."""
    chosen = calibrate_from_table(table, n)
    if chosen.failed:
        raise CalibrationFailed(f"calibration fails at N {n}")
    if settle is None:
        settle = math.ceil(5 * table.r1_ohm * table.c1_f / table.t_ref)
    plant = Plant(table, seed=seed)
    plant.preset_lock(chosen.band, n)
    ctl = Controls(en_bias=True, en_ring=True, rstn=True, band=chosen.band, code=chosen.code, n=n)
    errors = []
    for cycle in range(settle + cycles):
        out = plant.cycle(ctl)
        if out.error is None:
            raise RuntimeError(f"no PFD pair at REF edge {cycle} of the locked run")
        if cycle >= settle:
            errors.append(out.error)
    return np.array(errors)


@dataclass(frozen=True)
class StepFigures:
    overshoot_pct: float
    settling_s: float
    final_s: float


def step_figures(errors, step_at, period, band=SETTLE_BAND, tail=SETTLED_TAIL):
    """Overshoot and settling time of a phase error series after a REF step.

    errors holds one phase error a reference cycle, errors[step_at] the first after the step.
    The final value is the mean of the last tail errors. The overshoot is the peak beyond the
    final value in % of the step (final less the first error after it). The settling time runs
    from the step's edge until the error stays within band of the step about the final value,
    interpolated between the cycles on either side.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("phase errors must be one finite series")
    if not 0 <= step_at < len(errors) - tail - 1:
        raise ValueError(f"{len(errors)} errors leave no settled tail of {tail} after the step at {step_at}")
    if not period > 0:
        raise ValueError("the reference period must be positive")
    final = float(np.mean(errors[-tail:]))
    step = final - errors[step_at]
    if abs(step) < 1e-15:
        raise ValueError("no step in the phase error series")

    # normalised: 1 at the step, 0 when settled, below 0 when overshooting
    response = (errors[step_at:] - final) / (-step)
    overshoot = max(0.0, -float(np.min(response))) * 100
    outside = np.nonzero(np.abs(response) > band)[0]
    last = int(outside[-1])
    if last >= len(response) - 1:
        raise ValueError("the phase error does not settle within the series")
    a, b = abs(response[last]), abs(response[last + 1])
    settled = last + (a - band) / (a - b)
    return StepFigures(overshoot, float(settled * period), final)


def difference_pct(model, transistors):
    """The model's figure against the transistors', in % of the transistors'."""
    if not transistors:
        raise ValueError("the transistors' figure is zero, so no relative difference exists")
    return abs(model - transistors) / abs(transistors) * 100
