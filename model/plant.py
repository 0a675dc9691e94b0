"""The analog part of the loop, one reference cycle a step, as the logic sees it."""

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

from .sources import Shaped

# the table's ring phase noise is taken at 4.0 GHz
RING_NOISE_N = 16

BOLTZMANN = 1.380649e-23
# reference phase noise floor at 250 MHz, as the datasheet states it
REFERENCE_DBC_HZ = -150.0

# divider phase left to its edge below which a crossing is taken as already made
PHASE_EPSILON = 1e-12


@dataclass
class Controls:
    en_bias: bool = False
    en_ring: bool = False
    pre: bool = False
    cal: bool = False
    sel: int = 1
    rstn: bool = False
    band: int = 0
    code: int = 0
    wtrim: int = 32
    wreplica: int = 32
    n: int = 16
    en_replica: bool = True


@dataclass
class Outputs:
    fb_edges: list = field(default_factory=list)
    inwin: bool = False
    wclk_edges: list = field(default_factory=list)
    error: float | None = None


class Filter:
    """R1-C1 zero, C2 on the pump node, R3-C3 pole, exactly discretised.

    The state is (v_in, v_c1n, v_ctrl), with x' = A x + b i. Over a step of length h with the
    current held, x(h) = e^(Ah) x + h phi1(Ah) b i, and the integral of v_ctrl, which gives the
    ring's phase, is c (h phi1(Ah) x + h^2 phi2(Ah) b i). A is taken apart into its modes once.
    """

    def __init__(self, r1, c1, c2, r3, c3):
        self.a = np.array([
            [-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
            [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
            [1 / (r3 * c3), 0.0, -1 / (r3 * c3)],
        ])
        self.b = np.array([1 / c2, 0.0, 0.0])

        # the RC network's modes are real: one at zero (charge is kept), two decaying
        rates, vectors = np.linalg.eig(self.a)
        if np.max(np.abs(rates.imag)) > 1e-9 * np.max(np.abs(rates)):
            raise ValueError("loop filter with complex modes: check its R and C values")
        self.rates = rates.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.input = self.inverse @ self.b
        self.output = self.vectors[2]

        # thermal voltages in series with R1 and with R3, as inputs beside the pump's
        self.r1_input = self.inverse @ np.array([1 / (r1 * c2), -1 / (r1 * c1), 0.0])
        self.r3_input = self.inverse @ np.array([1 / (r3 * c2), 0.0, -1 / (r3 * c3)])

    def step(self, state, current, duration, v_r1=0.0, v_r3=0.0):
        """State after duration with the pump current and the resistors' noise voltages held,
        and the integral of v_ctrl."""
        if duration <= 0:
            return state, 0.0
        z = self.rates * duration
        first, second = phi(z)
        modes = self.inverse @ state
        held = current * self.input + v_r1 * self.r1_input + v_r3 * self.r3_input
        state = self.vectors @ (np.exp(z) * modes + duration * first * held)
        integral = self.output @ (duration * first * modes + duration ** 2 * second * held)
        return state, float(integral)


def phi(z):
    """phi1(z) = (e^z - 1)/z and phi2(z) = (e^z - 1 - z)/z^2, by series near zero."""
    small = np.abs(z) < 1e-3
    safe = np.where(small, 1.0, z)
    first = np.where(small, 1 + z / 2 + z ** 2 / 6 + z ** 3 / 24, np.expm1(safe) / safe)
    second = np.where(small, 0.5 + z / 6 + z ** 2 / 24 + z ** 3 / 120, (np.expm1(safe) - safe) / safe ** 2)
    return first, second


class Plant:
    """Ring, divider, forcing network, filter, PFD with pump, phase window and window replica.

    Each call of cycle() runs from one REF rising edge to the next. Times inside a cycle are
    seconds after its REF edge.

    A few faults can be set between cycles: the replica's frequency scaled by replica_scale (0
    stops WCLK), with the window's edges scaled by its inverse, since the replica is built from the
    window's own stage; the ring held in band_forced whatever the band pins say; the divider
    dividing by n_forced whatever N says.
    """

    def __init__(self, table, seed=1, noise=True):
        self.table = table
        self.filter = Filter(table.r1_ohm, table.c1_f, table.c2_f, table.r3_ohm, table.c3_f)
        self.rng = np.random.default_rng(seed)
        self.noise = noise
        self.period = table.t_ref

        self.time = 0.0
        self.state = np.full(3, table.level(1))
        self.ring_since = None
        self.phase = 0.0
        self.n = None
        self.replica_phase = 0.0
        self.pfd = 0
        self.pfd_first = 0.0
        self.blind_until = -math.inf
        self.ref_delay = 0.0
        self.pairs = []
        self.pump_noise = 0.0

        self.replica_scale = 1.0
        self.band_forced = None
        self.n_forced = None

        self.ref_jitter = 0.0
        self.fb_offset = 0.0
        self.noise_v = (0.0, 0.0)
        if noise:
            self.sources = NoiseSources(table, self.rng)
            self.ref_jitter = self.sources.reference()

    def delay_ref(self, seconds):
        """Make the next REF edge come late by seconds, and every one after it."""
        self.ref_delay += seconds

    def preset_lock(self, band, n):
        """Start in lock: filter at the VTUNE of n f_ref, FB at its static error."""
        table = self.table
        vtune = table.vtune_at(band, n * table.f_ref_hz)
        self.state = np.full(3, vtune)
        self.ring_since = -math.inf
        f = table.frequency(band, vtune)
        self.phase = (-f * table.static_error_s) % n
        self.n = n
        self.pfd = 0
        if table.static_error_s <= 0:
            self.pairs = [(self.time + table.static_error_s, table.static_error_s)]
        return vtune

    def cycle(self, ctl):
        table = self.table
        if self.band_forced is not None:
            ctl = dataclasses.replace(ctl, band=self.band_forced)
        if self.n_forced is not None:
            ctl = dataclasses.replace(ctl, n=self.n_forced)
        length = self.period + self.ref_delay
        self.ref_delay = 0.0
        out = Outputs()

        # the reference's own edge jitter moves the next REF edge
        if self.noise:
            following = self.sources.reference()
            length += following - self.ref_jitter
            self.ref_jitter = following

        # enables: the ring counts once vi has settled
        if ctl.en_bias and ctl.en_ring:
            if self.ring_since is None:
                self.ring_since = self.time
        else:
            self.ring_since = None
            self.phase = 0.0
        if self.ring_since is None:
            start = length
        elif self.ring_since == -math.inf:
            start = 0.0
        else:
            start = self.ring_since + table.vi_settle_s - self.time
        start = min(max(start, 0.0), length)

        # forcing network and PFD reset
        if ctl.pre:
            self.state = np.full(3, table.level(1))
        if not ctl.rstn:
            self.pfd = 0
            self.pairs = []
        if ctl.n != self.n:
            self.phase %= ctl.n
            self.n = ctl.n
        forced = table.level(ctl.sel) if ctl.cal else None
        icp = ctl.code * table.pump_gain(self.state[0])
        pumping = ctl.rstn and not ctl.pre

        # The pump sees REF moved by the static error, so the loop settles with FB that far
        # late. Its edge is kept inside (0, length], at the cycle's end when it leads REF.
        error = table.static_error_s
        ref_at = error if error > 0 else length + error
        marks = sorted(mark for mark in (start, ref_at if ctl.rstn else None) if mark is not None and 0 < mark < length)

        # linearised ring around this cycle's starting VTUNE, with its frequency noise
        v_start = forced if forced is not None else self.state[2]
        f_start = table.frequency(ctl.band, v_start)
        slope = 0.0 if forced is not None else self.slope(ctl.band, v_start)
        if self.noise:
            f_start += self.sources.ring_hz(f_start, length - start)
            self.pump_noise = self.sources.pump() if pumping else 0.0
            self.noise_v = self.sources.resistors(length)

        t = 0.0
        while t < length:
            stop = next((mark for mark in marks if mark > t), length)
            current = icp * self.pfd + self.pump_noise if pumping else 0.0
            state, integral = self.advance(current, stop - t, ctl.pre)
            gained = f_start * (stop - t) + slope * (integral - v_start * (stop - t)) if t >= start else 0.0
            crossing = None
            if t >= start and self.phase + gained >= ctl.n + self.fb_offset - PHASE_EPSILON:
                crossing = self.crossing(ctl, t, stop, gained, f_start, slope, v_start, state)

            # an edge that falls on the cycle's end is left to the next cycle's start
            if crossing is not None and crossing < length:
                state, integral = self.advance(current, crossing - t, ctl.pre)
                gained = f_start * (crossing - t) + slope * (integral - v_start * (crossing - t))
                stop = crossing
            self.state = state
            self.phase += gained
            t = stop
            if crossing is not None and crossing < length:
                self.phase -= ctl.n
                out.fb_edges.append(crossing)
                self.fb_event(crossing)
                if self.noise:
                    self.fb_offset = f_start * self.sources.divider()
            if ctl.rstn and t == ref_at:
                self.ref_event(t)

        # Pairs close near REF edges, on either side, so the pwd's latch takes the last pair
        # closed between the middles of the last cycle and of this one.
        middle = self.time + length / 2
        latched = [error for closed, error in self.pairs if closed < middle]
        self.pairs = [(closed, error) for closed, error in self.pairs if closed >= middle]
        if ctl.rstn and latched:
            out.error = latched[-1]
            if table.has("window_trim"):
                lo, hi = table.window(ctl.wtrim)
                if self.replica_scale > 0:
                    lo, hi = lo / self.replica_scale, hi / self.replica_scale
                out.inwin = lo < out.error < hi

        # window replica, on its own word
        replica = table.replica(ctl.wreplica) if ctl.en_bias and ctl.en_replica else None
        if replica is not None and self.replica_scale > 0:
            replica *= self.replica_scale
            count = math.floor(self.replica_phase + replica * length)
            out.wclk_edges = [(k - self.replica_phase) / replica for k in range(math.floor(self.replica_phase) + 1, count + 1)]
            self.replica_phase = (self.replica_phase + replica * length) % 1.0
        else:
            self.replica_phase = 0.0

        self.time += length
        return out

    def advance(self, current, duration, precharged):
        if precharged:
            return self.state, self.state[2] * duration
        return self.filter.step(self.state, current, duration, *self.noise_v)

    def slope(self, band, vtune, delta=1e-4):
        table = self.table
        return (table.frequency(band, vtune + delta) - table.frequency(band, vtune - delta)) / (2 * delta)

    def crossing(self, ctl, t0, t1, gained, f_start, slope, v_start, state_end):
        """Time of the divider edge in [t0, t1], from the cubic through the phase and the
        frequency at both ends."""
        h = t1 - t0
        f0 = f_start + slope * (self.state[2] - v_start)
        f1 = f_start + slope * (state_end[2] - v_start)
        need = ctl.n + self.fb_offset - self.phase
        if need <= 0:
            return t0

        # Hermite cubic of phase over the segment, x in [0, 1]
        def phase_at(x):
            x2, x3 = x * x, x * x * x
            return (-2 * x3 + 3 * x2) * gained + (x3 - 2 * x2 + x) * f0 * h + (x3 - x2) * f1 * h

        low, high = 0.0, 1.0
        for _ in range(50):
            middle = 0.5 * (low + high)
            if phase_at(middle) < need:
                low = middle
            else:
                high = middle
        return t0 + 0.5 * (low + high) * h

    def ref_event(self, t):
        absolute = self.time + t
        if absolute < self.blind_until:
            return
        if self.pfd == 0:
            self.pfd, self.pfd_first = 1, absolute
        elif self.pfd == -1:
            self.pair(absolute, self.pfd_first, absolute)

    def fb_event(self, t):
        absolute = self.time + t
        if absolute < self.blind_until:
            return
        if self.pfd == 0:
            self.pfd, self.pfd_first = -1, absolute
        elif self.pfd == 1:
            self.pair(absolute, absolute, self.pfd_first)

    def pair(self, now, fb, ref):
        """Both flops set: the PFD resets, and the pair's error is FB minus REF at the pins."""
        self.pfd = 0
        self.blind_until = now + self.table.pfd_reset_s
        self.pairs.append((now, fb - ref + self.table.static_error_s))


class NoiseSources:
    """Every source of the noise budget as the plant takes it, each from its own seeded series.

    The ring's own noise is fractional frequency noise y with S_y = 2 f^2 L_ring(f) / f0^2 (f0
    the table's 4.0 GHz), vi's is its output current times ring_hz_per_a. Both add to the ring's
    frequency for the cycle as their means over the time the ring runs. The pump's noise current
    joins the pump's own, and 4kT R1 and 4kT R3 sit in series with their resistors, each held
    over the cycle. REF edges move by white jitter of sigma sqrt(L_ref f_ref) / (2 pi f_ref)
    (L_ref over the Nyquist band), FB edges by the divider's sigma. The buffer comes after the
    loop, so it has no part here.
    """

    def __init__(self, table, rng):
        noise = table.noise
        period = table.t_ref
        freq = noise.freq_hz
        f0 = table.f_ref_hz * RING_NOISE_N
        thermal = 4 * BOLTZMANN * (table.temp_c + 273.15)
        self.rng = rng
        self.ring = Shaped(freq, 2 * freq ** 2 * 10 ** (noise.ring_dbc_hz / 10) / f0 ** 2, period, rng)
        self.vi = Shaped(freq, noise.vi_a2_hz, period, rng)
        self.vi_gain = noise.ring_hz_per_a
        self.pump_current = Shaped(freq, noise.pump_a2_hz, period, rng)
        self.r1 = Shaped(freq, np.full(freq.size, thermal * table.r1_ohm), period, rng)
        self.r3 = Shaped(freq, np.full(freq.size, thermal * table.r3_ohm), period, rng)
        level = 10 ** (REFERENCE_DBC_HZ / 10)
        self.reference_s = math.sqrt(level * table.f_ref_hz) / (2 * math.pi * table.f_ref_hz)
        self.divider_s = noise.divider_s_rms

    def ring_hz(self, frequency, running):
        return frequency * self.ring.draw(running) + self.vi_gain * self.vi.draw(running)

    def pump(self):
        return self.pump_current.draw(self.pump_current.period)

    def resistors(self, length):
        return self.r1.draw(length), self.r3.draw(length)

    def reference(self):
        return self.reference_s * self.rng.standard_normal()

    def divider(self):
        return self.divider_s * self.rng.standard_normal()
