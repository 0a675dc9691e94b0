"""The logic's calibration and lock rule in Python, cycle by cycle around the plant.

The rules (band search, pump trim, window search) are generators that ask for a count and
take it back, so the same code runs against the plant, one reference cycle at a time, and
against a table's frequencies for the loop analysis.
"""

import math
from collections import deque
from dataclasses import dataclass

from .params import BANDS
from .plant import Controls, Plant

from . import regmap

N_MIN, N_MAX = regmap.N_MIN, regmap.N_MAX
VLO, VMID, VHI = 0, 1, 2

# the logic's constants, from the register table that the RTL's package is generated from
RESET_SYNC = regmap.RESET_SYNC
START_WAIT = regmap.BIAS_WAIT
RING_WAIT = regmap.RING_WAIT
COUNT_WAIT = regmap.SETTLE_WAIT
COUNT_LATENCY = regmap.COUNT_LATENCY
BAND_CYCLES = regmap.BAND_CYCLES
TARGET = regmap.BAND_TARGET
TRIM_GO_LATENCY = regmap.TRIM_GO_LATENCY
TRIM_DIVIDE_CYCLES = regmap.TRIM_DIVIDE_CYCLES
CLOSE_WAIT = regmap.CLOSE_WAIT
LOCK_CYCLES = regmap.LOCK_CYCLES
LOSS_RUN = regmap.LOL_RUN
INWIN_LATENCY = regmap.INWIN_LATENCY
WINDOW_HANDOVER = regmap.WCAL_DONE_LATENCY
RECOUNT_CYCLES = regmap.RECOUNT_CYCLES
WINDOW_BLANK = regmap.WIN_BLANK
STATE_BIAS, STATE_RING, STATE_BAND = regmap.STATE_BIAS, regmap.STATE_RING, regmap.STATE_BAND
STATE_TRIM, STATE_CLOSE, STATE_RUN, STATE_FAIL = regmap.STATE_TRIM, regmap.STATE_CLOSE, regmap.STATE_RUN, regmap.STATE_FAIL

WINDOW_WAIT = regmap.WIN_WAIT
WCYCLES = regmap.WCYCLES
WTARGET = regmap.WTARGET
WTRIM_RESET = regmap.FIELDS["W"][4]
WTRIM_BITS = regmap.FIELDS["W"][2]
WTRIM_MAX = (1 << WTRIM_BITS) - 1
CODE_RESET = regmap.FIELDS["T"][4]

TRIM_CYCLES = regmap.TRIM_CYCLES
TRIM_K = regmap.TRIM_K_NUM / regmap.TRIM_K_DEN
CODE_MIN, CODE_MAX = regmap.CODE_MIN, regmap.CODE_MAX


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
    """Binary search of the window trim from the MSB; yields a word, takes its WCLK count.
    Returns (word, failed): it fails when it ends at either end of the word still on the wrong
    side of the target, word 0 counted once more since the search never tries it."""
    word = 0
    for bit in reversed(range(WTRIM_BITS)):
        candidate = word | 1 << bit
        if (yield candidate) > WTARGET:
            word = candidate
    if word == 0:
        return word, (yield 0) <= WTARGET
    return word, word == WTRIM_MAX


def window_recount(word):
    """The window's step in lock: yields the words it counts, takes their counts, returns the
    new word. One word down when the window's own word counts at or under the target, one up
    when the word above still counts over it."""
    if (yield word) <= WTARGET:
        return max(word - 1, 0)
    if word < WTRIM_MAX and (yield word + 1) > WTARGET:
        return word + 1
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


@dataclass(frozen=True)
class Overrides:
    """Values that the OVERRIDE register puts in place of a step's result, or None."""
    band: int | None = None
    code: int | None = None
    wtrim: int | None = None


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
    """The sequencer, band search, trim, window search and lock watch, one REF cycle a step.

    self.ctl holds the pins of the next cycle, as the analog sees them through the output flops,
    so every wait, count window and latency below is the RTL's to the cycle. After clock(),
    self.state is the sequencer's state in the cycle just run, and self.lost is high in the
    cycle that LOCK fell in.

    self.override holds the override registers of the cycle about to run. The sequencer and the
    recount act on them a cycle later, as they act on LOCK, while the window pin follows them at
    once. The band and code pins take their overrides outside (model/registers.py).
    """

    def __init__(self, n=16, window=False, override=None):
        if not N_MIN <= n <= N_MAX:
            raise ValueError(f"N = {n} is outside {N_MIN}..{N_MAX}")
        self.ctl = Controls(n=n, code=CODE_RESET, wtrim=WTRIM_RESET, wreplica=WTRIM_RESET, en_replica=False)
        self.window = window
        self.window_failed = False
        self.moves = []
        self.lock = False
        self.loss = False
        self.cal_fail = False
        self.closed = False
        self.lost = False
        self.state = STATE_BIAS
        self.override = override or Overrides()
        self.decide = self.seen = self.override
        self.blank = 0
        self.cycle = 0
        self.marks = {}
        self.run_start = None
        self.inwin = deque([False] * INWIN_LATENCY, maxlen=INWIN_LATENCY)
        self.main = self.sequence()
        self.side = None
        next(self.main)
        self.window_pin = self.window_word()

    def clock(self, out):
        """Takes the plant's outputs of the cycle just run; self.ctl then holds the next."""
        self.cycle += 1
        self.lost = False
        self.decide, self.seen = self.seen, self.override
        synced = self.inwin[0]
        self.inwin.append(out.inwin)
        self.synced = synced
        if self.side is not None:
            try:
                self.side.send(out)
            except StopIteration:
                self.side = None
        self.main.send(out)

        # every move of the window pin blanks the lock detector, a recount's or an override's
        word = self.window_word()
        if self.state == STATE_RUN and word != self.window_pin:
            self.blank = WINDOW_BLANK + INWIN_LATENCY
        self.window_pin = word

    def window_word(self):
        """W as the next cycle's pin shows it."""
        return self.ctl.wtrim if self.override.wtrim is None else self.override.wtrim

    def mark(self, step):
        """The first cycle that shows a step's controls."""
        self.marks[step] = self.cycle + 1

    def hold(self, cycles):
        for _ in range(cycles):
            yield

    def edges(self, wait, cycles, which):
        """Edges of one clock over cycles, counted after wait cycles; the count reaches the
        logic COUNT_LATENCY cycles after its window."""
        yield from self.hold(wait)
        edges = 0
        for _ in range(cycles):
            out = yield
            edges += len(which(out))
        yield from self.hold(COUNT_LATENCY)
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
        self.ctl.wreplica = word
        return (yield from self.edges(WINDOW_WAIT, WCYCLES, lambda out: out.wclk_edges))

    def window_calibration(self):
        ctl = self.ctl
        ctl.en_replica = True
        word, self.window_failed = yield from self.run(window_search(), self.window_count)
        ctl.wtrim = ctl.wreplica = word
        ctl.en_replica = False
        yield from self.hold(WINDOW_HANDOVER)

    def window_step(self):
        """One recount in lock; returns whether the window moved."""
        ctl = self.ctl
        ctl.en_replica = True
        word = yield from self.run(window_recount(ctl.wtrim), self.window_count)
        moved = word != ctl.wtrim
        ctl.wtrim = ctl.wreplica = word
        ctl.en_replica = False
        return moved

    def sequence(self):
        ctl = self.ctl

        # bias and precharge
        ctl.en_bias, ctl.pre, ctl.cal, ctl.sel, ctl.rstn, ctl.en_ring = True, True, True, VMID, False, False
        ctl.band, ctl.wtrim = 0, WTRIM_RESET
        self.mark("bias")
        yield from self.hold(START_WAIT)

        ctl.en_ring = True
        self.state = STATE_RING
        self.mark("ring")
        yield from self.hold(RING_WAIT)

        # band search, with the window calibration beside it; an override skips its step
        skip = self.decide
        if self.window and skip.wtrim is None:
            self.side = self.window_calibration()
            next(self.side)
        band = ctl.band
        if skip.band is None:
            self.state = STATE_BAND
            self.mark("band")
            band, failed = yield from self.run(band_search(), self.count)
            ctl.band, ctl.sel = band, VMID
            self.mark("handover")
            yield from self.hold(TRIM_GO_LATENCY)
            if failed:
                yield from self.park()
            skip = self.decide

        # pump trim; a code out of range parks the loop once the close wait is over
        trimmed = True
        if skip.code is None:
            self.state = STATE_TRIM
            self.mark("trim")
            code = yield from self.run(pump_trim(band), self.count)
            yield from self.hold(TRIM_DIVIDE_CYCLES)
            ctl.sel = VMID
            if code is not None:
                ctl.code = code
            trimmed = code is not None

        # close from VMID, once the window search is done
        self.state = STATE_CLOSE
        self.mark("close")
        yield from self.hold(CLOSE_WAIT)
        if not trimmed:
            yield from self.park()
        while self.side is not None:
            yield
        if self.window_failed:
            yield from self.park()
        ctl.pre, ctl.cal, ctl.rstn = False, False, True
        self.closed = True
        self.state = STATE_RUN
        self.mark("closed")
        yield from self.watch()

    def park(self):
        ctl = self.ctl
        self.cal_fail = True
        self.state = STATE_FAIL
        ctl.cal, ctl.sel, ctl.rstn, ctl.pre = True, VMID, False, True
        self.mark("parked")
        while True:
            yield

    def watch(self):
        """The lock watch and the window's recount. LOCK is a flop of the lock detector with no
        output flop after it, so the recount, whose pins come through one, acts on LOCK as it was
        a cycle earlier, and so on the override."""
        ctl = self.ctl
        run, since = 0, 0
        watch = LockWatch()
        step = None
        locked = False
        while True:
            out = yield
            inwin = self.synced
            earlier, locked = locked, self.lock

            if self.blank:
                self.blank -= 1
            elif self.lock:
                if watch.lost(inwin):
                    self.lock, self.loss, self.lost, run = False, True, True, 0
            else:
                run = run + 1 if inwin else 0

                # the run's first INWIN came from the plant INWIN_LATENCY cycles before
                if run == 1:
                    self.run_start = self.cycle - INWIN_LATENCY
                if run >= LOCK_CYCLES:
                    self.lock = True
                    watch = LockWatch()

            # recount every RECOUNT_CYCLES in lock; lock's fall or the override stops it
            held = self.decide.wtrim is not None
            if not self.window:
                continue
            if step is not None and (not earlier or held):
                step.close()
                step, since = None, 0
                ctl.en_replica, ctl.wreplica = False, ctl.wtrim
            elif step is not None:
                try:
                    step.send(out)
                except StopIteration as done:
                    step = None
                    if done.value:
                        self.moves.append((self.cycle + 1, ctl.wtrim))
            elif not earlier or held:
                since = 0
            elif since == RECOUNT_CYCLES - 1:
                since = 0
                step = self.window_step()
                next(step)
            else:
                since += 1


class LockWatch:
    """Loss of lock once locked: LOSS_RUN misses of the window in a row."""

    def __init__(self):
        self.misses = 0

    def lost(self, inwin):
        self.misses = 0 if inwin else self.misses + 1
        return self.misses >= LOSS_RUN


def loss_events(inwin):
    """LOL events of the logic's rule over a series of INWIN, locked at its start; after each
    loss, lock returns after LOCK_CYCLES in a row."""
    events, locked, run, watch = 0, True, 0, LockWatch()
    for hit in inwin:
        if locked:
            if watch.lost(hit):
                events, locked, run = events + 1, False, 0
            continue
        run = run + 1 if hit else 0
        if run >= LOCK_CYCLES:
            locked, watch = True, LockWatch()
    return events


@dataclass
class Bringup:
    n: int
    cycles: int
    locked: bool
    cal_fail: bool
    band: int
    code: int | None
    wtrim: int
    marks: dict
    run_start: int | None

    @property
    def lock_cycles(self):
        """Cycles from reset release to the end of the cycle in which LOCK rises."""
        return RESET_SYNC + self.cycles

    def steps(self):
        """(step, cycles) from reset release to LOCK, in order; they add up to lock_cycles."""
        if not self.locked:
            raise ValueError(f"N {self.n} did not lock, so its bring-up has no breakdown")
        marks = self.marks
        order = ("bias", "ring", "band", "handover", "trim", "close", "closed")
        names = ("bias wait", "ring wait", "band search", "hand-over to the trim", "pump trim", "close wait",
                 "acquisition")
        ends = [marks[step] for step in order] + [self.run_start]
        steps = [("reset sync", RESET_SYNC)]
        steps += [(name, end - start) for name, start, end in zip(names, ends, ends[1:])]
        steps += [("lock run", LOCK_CYCLES), ("INWIN sync", self.cycles - (self.run_start + LOCK_CYCLES - 1))]
        return steps


def bring_up(table, n, limit, seed=1, window=None):
    """The logic's first cycle out of reset to LOCK (or CAL_FAIL, or limit cycles) on the plant."""
    window = len(table.replica_hz) > 0 if window is None else window
    plant = Plant(table, seed=seed)
    logic = Logic(n, window)
    for cycle in range(1, limit + 1):
        logic.clock(plant.cycle(logic.ctl))
        if logic.lock or logic.cal_fail:
            break
    ctl = logic.ctl
    return Bringup(n, cycle, logic.lock, logic.cal_fail, ctl.band, ctl.code if logic.closed else None, ctl.wtrim,
                   dict(logic.marks), logic.run_start)
