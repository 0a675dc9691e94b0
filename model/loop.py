"""Closed-loop bandwidth and peaking, lock time, and the response to a REF phase step."""

import math
from dataclasses import dataclass

import numpy as np

from .control import (N_MAX, N_MIN, TARGET as BAND_TARGET, VMID, band_search, bring_up, calibrate_from_table,
                      pump_trim)
from .params import BANDS
from .plant import Controls, Filter, Plant

# analysis grid of the closed-loop response
GRID = np.logspace(4, 9, 2501)

# Icp at both ends of the pump current spread row (pfdcp's icp_dev_pct, at most 6%); the loop
# design aims at 3%, which the pump does not reach yet
PUMP_SPREAD = 0.06

# a count this close to an integer, relative, is taken as on it
COUNT_TOLERANCE = 1e-9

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


def open_loop(freq, icp, kvco, n, loop_filter):
    """L(s) = Icp Kvco Z(s) / (N s), the continuous open loop with no delay. The noise budget
    carries its sources through it; its aliases, which the sampled loop below adds, matter only
    near f_ref/2, where every source is already far down."""
    s = 2j * np.pi * np.asarray(freq)
    return icp * kvco * loop_filter.impedance(s) / (n * s)


def sampled_open_loop(freq, icp, kvco, n, loop_filter, t_ref):
    """G(z) at z = e^(sT), s = j 2pi freq: the open loop of the charge-pump loop as its REF edges
    sample it.

    The pump puts q_k = Icp e_k into the filter at REF edge k, e_k being REF less FB there, and
    FB's shift at later edges is the impulse response l(t) of T L(s), with

        L(s) = Icp Kvco Z(s) / (N s)

    the continuous open loop without any delay. Sampled at the edges,

        G(z) = sum over k >= 1 of l(kT) z^-k = sum over m of L(s + j 2pi m / T)

    (the sum over L's aliases). l(0) is zero because Z falls as 1/s^2, so the charge of edge k
    first moves FB at edge k + 1 and the alias sum converges. With the filter's modes
    Z(s) = g0/s + sum over j of gj/(s - pj) (one mode at zero, the others real and negative),

        l(t) = K [g0 t + sum over j of (gj/pj)(e^(pj t) - 1)],    K = T Icp Kvco / N
        G(z) = K [g0 T z^-1/(1 - z^-1)^2 + sum over j of (gj/pj)(1/(1 - e^(pj T) z^-1) - 1/(1 - z^-1))]

    which is also the z-domain loop of the filter as the plant steps it exactly.
    """
    modes = Filter(loop_filter.r1, loop_filter.c1, loop_filter.c2, loop_filter.r3, loop_filter.c3)
    weights = modes.output * modes.input
    zero = int(np.argmin(np.abs(modes.rates)))
    s = 2j * np.pi * np.asarray(freq)
    k = icp * kvco * t_ref / n

    # 1 - z^-1 and 1 - e^(pT) z^-1 through expm1, for T short against the loop's time constants
    delay = np.exp(-s * t_ref)
    integrator = -np.expm1(-s * t_ref)
    gain = weights[zero] * t_ref * delay / integrator ** 2
    for j, (rate, weight) in enumerate(zip(modes.rates, weights)):
        if j != zero:
            gain = gain + weight / rate * (1 / -np.expm1((rate - s) * t_ref) - 1 / integrator)
    return k * gain


def sampled_response(icp, kvco, n, loop_filter, t_ref, freq=GRID):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of FB phase on REF phase at the REF edges,

        H(z) = G(z) / (1 + G(z))

    with G the sampled open loop above, up to half the reference frequency, where H repeats.
    icp and kvco may be arrays of the same shape; so are the results.
    """
    icp, kvco = np.broadcast_arrays(np.asarray(icp, float), np.asarray(kvco, float))
    freq = np.asarray(freq)
    freq = freq[freq <= 0.5 / t_ref]
    gain = sampled_open_loop(freq[None, :], icp.reshape(-1, 1), kvco.reshape(-1, 1), n, loop_filter, t_ref)
    response = np.abs(gain / (1 + gain))
    bandwidth = np.array([corner(freq, curve) for curve in response])
    peaking = 20 * np.log10(np.max(response, axis=1))
    if icp.ndim == 0:
        return float(bandwidth[0]), float(peaking[0])
    return bandwidth.reshape(icp.shape), peaking.reshape(icp.shape)


def corner(freq, curve):
    """First fall below 1/sqrt(2) above the peak, interpolated in log frequency."""
    level = 1 / math.sqrt(2)
    top = int(np.argmax(curve))
    below = np.nonzero(curve[top:] < level)[0]
    if len(below) == 0:
        raise ValueError("closed-loop response never falls 3 dB inside the analysis grid")
    k = top + int(below[0])
    if k == 0:
        raise ValueError("closed-loop response is below -3 dB at the grid's first point")
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = curve[k - 1], curve[k]
    return math.exp(x0 + (y0 - level) / (y0 - y1) * (x1 - x0))


def response_at(table, n, code, kvco, vtune):
    """Bandwidth and peaking of one case, the pump gain the smaller of UP and DN at vtune."""
    icp = code * table.pump_gain(vtune)
    return sampled_response(icp, kvco, n, LoopFilter.of(table), table.t_ref)


def counts(fraction):
    """Counts the logic can hold for a ring that gives fraction edges over the count window.

    The window's start and end fall at any phase of the ring, so a fraction between two integers
    gives either. On an integer both ends can sit on an edge at once, and either edge can fall
    on either side of its end, so that integer gives itself or one more or one less.
    """
    nearest = round(fraction)
    if abs(fraction - nearest) <= COUNT_TOLERANCE * max(1.0, abs(fraction)):
        return (nearest - 1, nearest, nearest + 1)
    return (math.floor(fraction), math.floor(fraction) + 1)


def table_counts(table, n):
    def count(ask):
        band, level, cycles = ask
        return counts(cycles * table.frequency(band, table.level(level)) / (n * table.f_ref_hz))
    return count


def outcomes(make_rule, count):
    """Every result a rule can return when each count it asks for may be any of count(ask)."""
    results = []
    pending = [()]
    while pending:
        chosen = pending.pop()
        rule = make_rule()
        taken = ()
        try:
            ask = next(rule)
            while True:
                options = count(ask)
                if len(taken) < len(chosen):
                    value = chosen[len(taken)]
                else:
                    pending.extend(taken + (other,) for other in options[1:])
                    value = options[0]
                taken += (value,)
                ask = rule.send(value)
        except StopIteration as done:
            if done.value not in results:
                results.append(done.value)
    return results


def calibrations(table, n):
    """(band, code) pairs the logic can pick at n from the edges it counts; CalibrationFailed
    where any count it can get fails the band search or the trim."""
    count = table_counts(table, n)
    picked = []
    for band, failed in sorted(outcomes(band_search, count)):
        if failed:
            raise CalibrationFailed(f"calibration fails at N {n} (band {band})")
        for code in sorted(outcomes(lambda: pump_trim(band), count), key=lambda code: (code is None, code)):
            if code is None:
                raise CalibrationFailed(f"calibration fails at N {n} (band {band}: no pump code)")
            picked.append((band, code))
    return picked


@dataclass(frozen=True)
class Row:
    n: int
    band: int
    code: int
    vtune_v: float
    kvco_hz_v: float
    icp_a: float
    spread: float
    bandwidth_hz: float
    peaking_db: float


@dataclass
class Sweep:
    rows: list

    @property
    def slowest(self):
        return min(self.rows, key=lambda row: row.bandwidth_hz)

    @property
    def fastest(self):
        return max(self.rows, key=lambda row: row.bandwidth_hz)

    @property
    def peakiest(self):
        return max(self.rows, key=lambda row: row.peaking_db)

    @property
    def bw_min_hz(self):
        return self.slowest.bandwidth_hz

    @property
    def bw_max_hz(self):
        return self.fastest.bandwidth_hz

    @property
    def peaking_db(self):
        return self.peakiest.peaking_db


def lock_interval(table, band):
    """VTUNE interval where a band can hold lock: the band search leaves it for a slower target
    only past half the step to the slower band and one count under its VMID frequency, and for a
    faster one past half the step to the faster band and one count over it (band 0 and band 15
    take their one neighbour's step on both sides). Returns (low, high) in volts."""
    middle = len(table.vtune_v) // 2
    if abs(table.vtune_v[middle] - table.level(VMID)) > 1e-3 * table.vdd_v:
        raise ValueError("the table's middle VTUNE point is not VMID")

    def step(neighbour):
        return abs(table.curve(neighbour)[middle] - table.curve(band)[middle])

    slower = step(band + 1) if band + 1 < BANDS else step(band - 1)
    faster = step(band - 1) if band > 0 else step(band + 1)
    mid = table.curve(band)[middle]
    low, high = mid - slower / 2 - mid / BAND_TARGET, mid + faster / 2 + mid / BAND_TARGET
    ends = [table.frequency(band, table.vtune_v[0]), table.frequency(band, table.vtune_v[-1])]
    if not ends[0] < low and high < ends[1]:
        raise ValueError(f"band {band} does not span {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    return table.vtune_at(band, low), table.vtune_at(band, high)


def lock_points(table, band):
    """The lock interval's ends and the table's VTUNE points inside it."""
    low, high = lock_interval(table, band)
    inside = [float(v) for v in table.vtune_v if low < v < high]
    return [low, *inside, high]


def sweep(table, ns=range(N_MIN, N_MAX + 1)):
    """Bandwidth and peaking at every N, every band and code the logic can pick there, across the
    VTUNE interval where that band can lock (Kvco the table's local slope, the pump gain the
    smaller of UP and DN there) and Icp at both ends of its spread."""
    loop_filter = LoopFilter.of(table)
    spreads = np.array([1 - PUMP_SPREAD, 1 + PUMP_SPREAD])
    rows = []
    for n in ns:
        for band, code in calibrations(table, n):
            points = lock_points(table, band)
            kvco = np.array([table.gain(band, v) for v in points])
            if np.any(kvco <= 0):
                raise ValueError(f"band {band} has a gain of zero or below where it can lock")
            icp = code * np.array([table.pump_gain(v) for v in points])[:, None] * spreads[None, :]
            bandwidth, peaking = sampled_response(icp, np.broadcast_to(kvco[:, None], icp.shape), n, loop_filter,
                                                  table.t_ref)
            for point, vtune in enumerate(points):
                for end, spread in enumerate(spreads):
                    rows.append(Row(n, band, code, vtune, float(kvco[point]), float(icp[point, end]),
                                    float(spread), float(bandwidth[point, end]), float(peaking[point, end])))
    return Sweep(rows)


def lock_time(table, ns=range(N_MIN, N_MAX + 1), seed=1):
    """Bring-up on the plant at each N: reset release to LOCK is lock_cycles reference cycles
    of each result that locked."""
    return {n: bring_up(table, n, LOCK_LIMIT_CYCLES, seed=seed) for n in ns}


def step_response(table, n=16, band=None, code=None, cycles=None, step_s=STEP_S, step_at=STEP_AT):
    """Phase error (FB minus REF) at each REF edge, started in lock, with REF step_s late from
    edge step_at on. Noise is off, so the series is the loop's own response. A loop table will
    do when band and code are given."""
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
    ctl = Controls(en_bias=True, en_ring=True, rstn=True, band=band, code=code, n=n, en_replica=False)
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
