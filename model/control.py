"""The logic's calibration and lock rule in Python, cycle by cycle around the plant.

The rules (band search, pump trim, window search) are generators that ask for a count and
take it back, so the same code runs against the plant, one reference cycle at a time, and
against a table's frequencies for the loop analysis.
"""

import importlib.util
import math
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from .plant import Controls, Plant

N_MIN, N_MAX = 12, 24
BANDS = 16
VLO, VMID, VHI = 0, 1, 2

START_WAIT = 96
RING_WAIT = 8
COUNT_WAIT = 8
BAND_CYCLES = 64
TARGET = 64
CLOSE_WAIT = 8
LOCK_CYCLES = 64
LOSS_MISSES, LOSS_SPAN = 4, 16
INWIN_FLOPS = 2

WINDOW_WAIT = 4
WCYCLES = 64
WTARGET = 128
WTRIM_RESET = 32
WTRIM_BITS = 6
CODE_RESET = 32


def _trim():
    path = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the pump trim's constants are the bench's, so the model and the pfdcp bench agree
trim = _trim()
TRIM_CYCLES = trim.COUNT_CYCLES
TRIM_K = trim.K
CODE_MIN, CODE_MAX = trim.CODE_MIN, trim.CODE_MAX


def band_search():
    """Binary search from the MSB at VMID, then the neighbour; yields (band, level, cycles)
    and takes each count back. Returns (band, failed)."""
    counts = {}
    found = 0
    for bit in (3, 2, 1, 0):
        candidate = found | 1 << bit
        counts[candidate] = yield candidate, VMID, BAND_CYCLES
        if counts[candidate] >= TARGET:
            found = candidate

    # one more count, so that found and found + 1 are both known
    if found not in counts:
        counts[found] = yield found, VMID, BAND_CYCLES
    elif found < BANDS - 1:
        counts[found + 1] = yield found + 1, VMID, BAND_CYCLES

    failed = False
    if found == 0 and counts[0] < TARGET:
        failed = (yield 0, VHI, BAND_CYCLES) < TARGET
    if found == BANDS - 1 and counts[found] > TARGET:
        failed = (yield found, VLO, BAND_CYCLES) > TARGET

    # nearest to the target wins, a tie goes to the faster band
    band = found
    if found + 1 in counts and abs(counts[found + 1] - TARGET) < abs(counts[found] - TARGET):
        band = found + 1
    return band, failed


def pump_trim(band):
    """Counts at VLO and VHI in the chosen band; returns the pump code, or None for CAL_FAIL."""
    low = yield band, VLO, TRIM_CYCLES
    high = yield band, VHI, TRIM_CYCLES
    return trim_code(high - low)


def trim_code(dcount):
    if dcount <= 0:
        return None
    code = math.floor(TRIM_K / dcount + 0.5)
    return code if CODE_MIN <= code <= CODE_MAX else None


def window_search():
    """Binary search of the window trim from the MSB; yields a word, takes its WCLK count."""
    word = 0
    for bit in reversed(range(WTRIM_BITS)):
        candidate = word | 1 << bit
        if (yield candidate) > WTARGET:
            word = candidate
    return word


def answer(rule, count):
    """Runs a rule to its end with counts from count(ask)."""
    try:
        ask = next(rule)
        while True:
            ask = rule.send(count(ask))
    except StopIteration as done:
        return done.value


def table_count(table, n):
    """What the logic's counter holds when the ring runs at the table's frequency."""
    def count(ask):
        band, level, cycles = ask
        return math.floor(cycles * table.frequency(band, table.level(level)) / (n * table.f_ref_hz))
    return count


@dataclass
class Calibration:
    band: int
    code: int | None
    failed: bool


def calibrate_from_table(table, n):
    """Band and code as the logic would pick them from exact counts of the table's frequencies."""
    count = table_count(table, n)
    band, failed = answer(band_search(), count)
    if failed:
        return Calibration(band, None, True)
    code = answer(pump_trim(band), count)
    return Calibration(band, code, code is None)


class Logic:
    """The sequencer, band search, trim, window search and lock watch, one REF cycle a step."""

    def __init__(self, n=16, window=False):
        if not N_MIN <= n <= N_MAX:
            raise ValueError(f"N = {n} is outside {N_MIN}..{N_MAX}")
        self.ctl = Controls(n=n, code=CODE_RESET, wtrim=WTRIM_RESET)
        self.window = window
        self.lock = False
        self.loss = False
        self.cal_fail = False
        self.closed = False
        self.inwin = deque([False] * INWIN_FLOPS, maxlen=INWIN_FLOPS)
        self.main = self.sequence()
        self.side = None
        next(self.main)

    def clock(self, out):
        """Takes the plant's outputs of the cycle just run; self.ctl then holds the next."""
        synced = self.inwin[0]
        self.inwin.append(out.inwin)
        self.synced = synced
        if self.side is not None:
            try:
                self.side.send(out)
            except StopIteration:
                self.side = None
        self.main.send(out)

    def hold(self, cycles):
        for _ in range(cycles):
            yield

    def edges(self, wait, cycles, which):
        """Edges of one clock over cycles, counted after wait cycles."""
        yield from self.hold(wait)
        edges = 0
        for _ in range(cycles):
            out = yield
            edges += len(which(out))
        return edges

    def count(self, ask):
        band, level, cycles = ask
        self.ctl.band, self.ctl.sel = band, level
        return (yield from self.edges(COUNT_WAIT, cycles, lambda out: out.fb_edges))

    def run(self, rule, count):
        try:
            ask = next(rule)
            while True:
                ask = rule.send((yield from count(ask)))
        except StopIteration as done:
            return done.value

    def window_count(self, word):
        self.ctl.wtrim = word
        return (yield from self.edges(WINDOW_WAIT, WCYCLES, lambda out: out.wclk_edges))

    def window_calibration(self):
        self.ctl.wtrim = yield from self.run(window_search(), self.window_count)

    def sequence(self):
        ctl = self.ctl

        # bias and precharge
        ctl.en_bias, ctl.pre, ctl.cal, ctl.sel, ctl.rstn, ctl.en_ring = True, True, True, VMID, False, False
        ctl.band, ctl.wtrim = 0, WTRIM_RESET
        yield from self.hold(START_WAIT)

        ctl.en_ring = True
        if self.window:
            self.side = self.window_calibration()
            next(self.side)
        yield from self.hold(RING_WAIT)

        band, failed = yield from self.run(band_search(), self.count)
        code = None
        if not failed:
            code = yield from self.run(pump_trim(band), self.count)
        if failed or code is None:
            yield from self.park()
        ctl.band, ctl.code = band, code

        # close from VMID, once the window search is done
        ctl.sel = VMID
        yield from self.hold(CLOSE_WAIT)
        while self.side is not None:
            yield
        ctl.pre, ctl.cal, ctl.rstn = False, False, True
        self.closed = True
        yield from self.watch()

    def park(self):
        ctl = self.ctl
        self.cal_fail = True
        ctl.cal, ctl.sel, ctl.rstn, ctl.pre = True, VMID, False, True
        while True:
            yield

    def watch(self):
        run = 0
        misses = deque(maxlen=LOSS_SPAN)
        while True:
            yield
            inwin = self.synced
            if self.lock:
                misses.append(not inwin)
                if sum(misses) >= LOSS_MISSES:
                    self.lock, self.loss, run = False, True, 0
                continue
            run = run + 1 if inwin else 0
            if run >= LOCK_CYCLES:
                self.lock = True
                misses.clear()


@dataclass
class Bringup:
    n: int
    cycles: int
    locked: bool
    cal_fail: bool
    band: int
    code: int | None
    wtrim: int


def bring_up(table, n, limit, seed=1, window=None):
    """Reset release to LOCK (or CAL_FAIL, or limit cycles) on the plant."""
    window = len(table.replica_hz) > 0 if window is None else window
    plant = Plant(table, seed=seed)
    logic = Logic(n, window)
    for cycle in range(1, limit + 1):
        logic.clock(plant.cycle(logic.ctl))
        if logic.lock or logic.cal_fail:
            break
    ctl = logic.ctl
    return Bringup(n, cycle, logic.lock, logic.cal_fail, ctl.band, ctl.code if logic.closed else None, ctl.wtrim)
