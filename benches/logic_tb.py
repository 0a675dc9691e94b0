"""cocotb bench of pll_ctrl with its loops closed around the model's plant.

benches/logic.py builds and runs it, and names the corner tables (LOGIC_TABLES) and the results
file (LOGIC_RESULTS) in the environment. Every check is appended to the results file, passed or
failed, so one failed check does not hide the others.
"""

import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer

from model import control, params, plant
from model import regmap as reg

PERIOD_PS = 4000
INWIN_PS = 1000              # the pwd's latch, after the REF and FB edges
PULSE_PS = 400               # FBCLK and WCLK high time
VLO, VMID, VHI = 0, 1, 2
N_RESET = reg.FIELDS["N"][4]

# LOCK within the specification's lock time (6 us) from reset release or a restart
LOCK_BOUND = 1500
# cycles from rst_n's release to the logic's first cycle out of reset
RESET_SYNC = reg.RESET_SYNC
# the sync latency: INWIN of cycle m reaches the lock counter in cycle m + 1
LOCK_LATENCY = reg.INWIN_LATENCY
# locked cycles after each calibration of the every-N runs, which must raise no LOL
LOCKED_HOLD = 1024
# a real loss of lock must raise LOL within this many cycles
REAL_LOSS_BOUND = 64
# FB's period with REF stopped: the ring at N f_ref or slower, as DN pulls VCTRL down
REF_STOPPED_FB_PS = 5000
# REF's pause inside the pump trim's count window, FB running on at its own rate
TRIM_PAUSE_PS = 128000
# the replica made three times too fast, so that it counts over WTARGET at word 63
REPLICA_TOO_FAST = 3.0
# the replica's walk in lock: its frequency down by DRIFT and back, over DRIFT_WALK recount
# periods each way with DRIFT_REST periods at either end
DRIFT = 0.05
DRIFT_WALK = 4
DRIFT_REST = 2


class Checks:
    """Named checks, passed or failed, written to the results file as they come."""

    def __init__(self, path, log):
        self.path = Path(path)
        self.log = log
        self.items = []

    def check(self, name, passed, detail=""):
        self.items.append({"name": name, "passed": bool(passed), "detail": detail})
        self.log.info("%s %s: %s", "PASS" if passed else "FAIL", name, detail)
        self.path.write_text(json.dumps({"complete": False, "checks": self.items}, indent=1))
        return passed

    def close(self):
        self.path.write_text(json.dumps({"complete": True, "checks": self.items}, indent=1))


def value(signal):
    """A signal's value as an int, or None while any bit is unknown."""
    logic = signal.value
    return int(logic) if logic.is_resolvable else None


class Harness:
    """Drives REF, FBCLK, WCLK and INWIN cycle by cycle from the plant, and the register bus."""

    def __init__(self, dut, checks):
        self.dut = dut
        self.checks = checks
        self.plant = None
        self.cycle = 0
        self.carry = []
        self.write_queue = []
        self.inwin_forced = []
        self.pins = {}
        self.counts = []
        self.unknown_pins = 0
        self.reset_level = 0
        self.sequence_start = None
        self.closed_at = None

        dut.REF.value = 0
        dut.FBCLK.value = 0
        dut.WCLK.value = 0
        dut.INWIN.value = 0
        dut.rst_n.value = 0
        dut.bus_write.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0

    def read_pins(self):
        dut = self.dut
        names = ("EN_BIAS", "EN_RING", "PRE", "CAL", "S", "RSTN", "B", "T", "W", "WR", "N", "EN_REPLICA", "lock", "irq")
        pins = {name: value(getattr(dut, name)) for name in names}
        if any(level is None for level in pins.values()):
            self.unknown_pins += 1
            pins = {name: 0 if level is None else level for name, level in pins.items()}
        pins["state"] = value(dut.u_seq.state)
        return pins

    def record_counts(self):
        """The counts that the search, the trim, the window calibration and the window's
        recount take this cycle."""
        dut = self.dut
        search, trim, window = dut.u_bandsearch, dut.u_trim, dut.u_wincal
        if value(search.done_meter):
            self.counts.append(("band", value(search.band), value(search.level), value(search.result)))
        if value(trim.done_meter):
            self.counts.append(("trim", value(dut.B), value(trim.level), value(trim.result)))
        if value(window.done_meter) and value(window.enable) and not value(window.cancel):
            kind = "recount" if value(window.recounting) else "window"
            self.counts.append((kind, value(window.replica_word), None, value(window.result)))

    async def step(self):
        """One REF cycle: the pins after REF's edge drive the plant, whose edges drive the logic."""
        dut = self.dut
        dut.REF.value = 1
        await ReadOnly()
        level = value(dut.rst_n)
        if level and not self.reset_level:
            self.sequence_start = self.cycle + RESET_SYNC
        self.reset_level = level
        closed = self.pins.get("RSTN", 0)
        self.pins = self.read_pins()
        if self.pins["RSTN"] and not closed:
            self.closed_at = self.cycle
        self.record_counts()
        pins = self.pins
        controls = plant.Controls(
            en_bias=bool(pins["EN_BIAS"]), en_ring=bool(pins["EN_RING"]), pre=bool(pins["PRE"]),
            cal=bool(pins["CAL"]), sel=pins["S"], rstn=bool(pins["RSTN"]), band=pins["B"],
            code=pins["T"], wtrim=pins["W"], wreplica=pins["WR"], n=pins["N"], en_replica=bool(pins["EN_REPLICA"]))
        out = self.plant.cycle(controls)

        inwin = out.inwin
        if self.inwin_forced:
            inwin = self.inwin_forced.pop(0)

        events = [(t - PERIOD_PS, s, v) for t, s, v in self.carry]
        events += self.edge_events(out.fb_edges, dut.FBCLK)
        events += self.edge_events(out.wclk_edges, dut.WCLK)
        events.append((INWIN_PS, dut.INWIN, int(inwin)))
        events.append((PERIOD_PS // 2, dut.REF, 0))
        events.append((1, dut.bus_write, 0))
        if self.write_queue:
            address, data = self.write_queue.pop(0)
            events += [(1, dut.bus_write, 1), (1, dut.bus_addr, address), (1, dut.bus_wdata, data)]
            start = address == reg.ADDRESS["CTRL"] and data >> reg.FIELDS["START"][1] & 1
            # the restart takes the next REF edge, and the sequence's first pins the one after
            if start or address == reg.ADDRESS["NDIV"] and reg.N_MIN <= data <= reg.N_MAX:
                self.sequence_start = self.cycle + 2
        events.sort(key=lambda event: event[0])

        self.carry = [event for event in events if event[0] >= PERIOD_PS]
        now = 0
        for time, signal, level in events:
            if time >= PERIOD_PS:
                break
            time = max(time, 1)
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            signal.value = level
        await Timer(PERIOD_PS - now, unit="ps")
        self.cycle += 1

    @staticmethod
    def edge_events(edges, signal):
        times = sorted(max(1, int(round(edge * 1e12))) for edge in edges)
        events = []
        for index, rise in enumerate(times):
            gap = times[index + 1] - rise if index + 1 < len(times) else 2 * PULSE_PS
            events += [(rise, signal, 1), (rise + min(PULSE_PS, gap // 2), signal, 0)]
        return events

    async def run(self, cycles, until=None):
        """Run up to cycles; with until, stop at the first cycle whose pins satisfy it."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self.pins):
                return True
        return until is None

    async def reset(self, cycles=4):
        """Reset, released so that the logic leaves it (through its two-flop reset sync) in
        the cycle that follows."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        await self.run(RESET_SYNC)

    def write(self, register, data):
        """Queue a register write; each takes one cycle, in the order written."""
        self.write_queue.append((reg.ADDRESS[register], data))

    async def read(self, register):
        """Read a register between cycles; it moves the next REF edge 1 ps later."""
        self.dut.bus_addr.value = reg.ADDRESS[register]
        await Timer(1, unit="ps")
        return value(self.dut.bus_rdata)

    async def stop_ref(self, edges, period_ps):
        """REF held low while FBCLK keeps running, for edges FB edges of period_ps; returns, for
        each edge, the lock and irq pins and STATUS read over the bus just after it."""
        dut = self.dut
        self.carry = []
        dut.FBCLK.value = 0
        dut.WCLK.value = 0
        seen = []
        for _ in range(edges):
            await Timer(period_ps - PULSE_PS, unit="ps")
            dut.FBCLK.value = 1
            await Timer(PULSE_PS, unit="ps")
            dut.FBCLK.value = 0
            status = await self.status()
            seen.append((value(dut.lock), value(dut.irq), status))
        return seen

    async def status(self):
        """STATUS fields by name, read over the bus."""
        word = await self.read("STATUS")
        fields = ("LOCK", "LOL", "CAL_FAIL", "N_ERR", "BUSY")
        if word is None:
            return {name: None for name in fields}
        return {name: (word >> reg.FIELDS[name][1]) & 1 for name in fields}


def load_table(path):
    return params.load(path)


def ideal_count(table, band, level, n, cycles):
    """The divider count that a ring at the table's frequency gives over a window, unrounded."""
    return cycles * table.frequency(band, table.level(level)) / (n * table.f_ref_hz)


def ideal_replica_count(table, word):
    frequency = table.replica(word)
    return 0.0 if frequency is None else reg.WCYCLES * frequency / table.f_ref_hz


def calibration():
    """The model's band search and pump trim as one rule; returns (band, code)."""
    band, failed = yield from control.band_search()
    code = None if failed else (yield from control.pump_trim(band))
    return band, code


def outcomes(make_rule, ideal):
    """Every result of a rule whose counts each come out as the floor or the ceiling of the
    ideal count: an edge counter over a window holds either, as the ring's phase falls."""
    results = set()
    paths = [[]]
    while paths:
        path = paths.pop()
        taken = []

        def count(ask):
            value = ideal(ask)
            options = sorted({math.floor(value), math.ceil(value)})
            depth = len(taken)
            if depth < len(path):
                choice = path[depth]
            else:
                choice = 0
                if len(options) > 1:
                    paths.append(taken + [1])
            taken.append(choice)
            return options[choice]

        results.add(control.answer(make_rule(), count))
    return results


def table_calibrations(table, n):
    """(band, code) pairs that the model's rule can pick from the table; code None for CAL_FAIL."""
    return outcomes(calibration, lambda ask: ideal_count(table, ask[0], ask[1], n, ask[2]))


def model_close(table, n):
    """The cycle of the model's sequence in which it closes the loop, on a plant of its own."""
    logic = control.Logic(n, window=len(table.replica_hz) > 0)
    analog = plant.Plant(table, seed=1)
    while not (logic.closed or logic.cal_fail) and logic.cycle < 2 * LOCK_BOUND:
        logic.clock(analog.cycle(logic.ctl))
    return logic.marks.get("closed")


def table_windows(table, scale=1.0):
    """Words that the model's window search can pick from the table, the replica's frequency
    scaled by scale."""
    found = outcomes(control.window_search, lambda word: scale * ideal_replica_count(table, word))
    return {word for word, failed in found if not failed}


def replay(taken, window=True):
    """Band, code and window trim that the model's rules pick from the logic's own counts, and
    whether the band search and the window search fail."""
    recorded = Recorded(taken)
    band, failed = control.answer(control.band_search(), lambda ask: recorded.take("band", ask[0], ask[1]))
    code = None
    if not failed:
        code = control.answer(control.pump_trim(band), lambda ask: recorded.take("trim", ask[0], ask[1]))
    wtrim, window_failed = None, False
    if window and "window" in {kind for kind, *_ in recorded.queues}:
        wtrim, window_failed = control.answer(control.window_search(), lambda word: recorded.take("window", word, None))
    return band, code, wtrim, failed, window_failed


class Recorded:
    """Counts the logic took, replayed in order to the model's copy of the rules."""

    def __init__(self, counts):
        self.queues = {}
        for kind, key, level, count in counts:
            self.queues.setdefault((kind, key, level), []).append(count)

    def take(self, kind, key, level):
        queue = self.queues.get((kind, key, level))
        if not queue:
            raise LookupError(f"the rule asks for a {kind} count at {key}, level {level}, that the logic did not take")
        return queue.pop(0)


async def begin(harness, table, n):
    """Reset with a fresh plant, then the writes that set up a case; returns the release's cycle.

    A table without a replica has no WCLK to calibrate against, so the window trim is held at
    its reset word by its override, as bring-up code would do.
    """
    harness.plant = plant.Plant(table, seed=1)
    await harness.reset()
    released = harness.cycle
    replica = len(table.replica_hz) > 0
    harness.write("OVERRIDE", 0 if replica else 1 << reg.FIELDS["WTRIM_OVR"][1])
    harness.write("OVR_WTRIM", reg.FIELDS["OVR_WTRIM"][4])
    if n != N_RESET:
        harness.write("NDIV", n)
    return released


async def calibrate(harness, table, n, name, restart_cycle, hold=0):
    """Run one calibration to lock and check it against the table and the model's rules; with
    hold, run that many locked cycles more, which must keep LOCK and raise no LOL."""
    checks = harness.checks
    counts_before = len(harness.counts)
    locked = await harness.run(LOCK_BOUND * 2, until=lambda pins: pins["lock"] or pins["state"] == reg.STATE_FAIL)
    taken = harness.counts[counts_before:]
    pins = harness.pins

    # each count against the table
    worst, where = 0.0, ""
    for kind, key, level, count in taken:
        if kind == "band":
            ideal = ideal_count(table, key, level, n, reg.BAND_CYCLES)
        elif kind == "trim":
            ideal = ideal_count(table, key, level, n, reg.TRIM_CYCLES)
        else:
            ideal = ideal_replica_count(table, key)
        if abs(count - ideal) >= worst:
            worst, where = abs(count - ideal), f"{kind} {key} level {level}: {count} against {ideal:.2f}"
    checks.check(f"{name}: counts", taken and worst < 1.0,
                 f"{len(taken)} counts, worst {worst:.2f} from the table's frequency (under 1), {where}")

    # the model's rules on the table, and on the very counts that the logic took
    allowed = table_calibrations(table, n)
    windows = table_windows(table)
    try:
        band, code, wtrim, _, _ = replay(taken)
    except LookupError as error:
        checks.check(f"{name}: count sequence", False, str(error))
        return False
    picked = (pins["B"], pins["T"])
    checks.check(f"{name}: N", pins["N"] == n, f"N {pins['N']}")
    checks.check(f"{name}: band and code", picked in allowed and picked == (band, code),
                 f"logic {picked}; rule {sorted(allowed, key=str)} from the table, {(band, code)} from the logic's counts")
    if len(table.replica_hz):
        checks.check(f"{name}: window trim", pins["W"] in windows and pins["W"] == wtrim,
                     f"logic {pins['W']}; rule {sorted(windows)} from the table, {wtrim} from the logic's counts")
    else:
        checks.check(f"{name}: window trim", pins["W"] == reg.FIELDS["W"][4] and wtrim is None,
                     f"logic {pins['W']} held by its override, as the table has no replica")
    closed = None if harness.closed_at is None else harness.closed_at - harness.sequence_start + 1
    expected = model_close(table, n)
    checks.check(f"{name}: close cycle", closed is not None and closed == expected,
                 f"RSTN in cycle {closed} of the sequence, the model's {expected}")
    lock_cycles = harness.cycle - restart_cycle
    checks.check(f"{name}: lock", locked and pins["lock"] and lock_cycles <= LOCK_BOUND,
                 f"LOCK {'after ' + str(lock_cycles) if pins['lock'] else 'not raised in ' + str(lock_cycles)} "
                 f"cycles (at most {LOCK_BOUND})")
    status = await harness.status()
    checks.check(f"{name}: no CAL_FAIL", status["CAL_FAIL"] == 0 and pins["state"] == reg.STATE_RUN,
                 f"CAL_FAIL {status['CAL_FAIL']}, state {pins['state']}")
    if hold and pins["lock"]:
        dropped = await harness.run(hold, until=lambda pins: not pins["lock"])
        status = await harness.status()
        checks.check(f"{name}: {hold} cycles locked", not dropped and status["LOL"] == 0,
                     f"LOCK {'fell' if dropped else 'held'}, LOL {status['LOL']}")
    return bool(pins["lock"])


RESET_PINS = {"EN_BIAS": 0, "EN_RING": 0, "PRE": 1, "CAL": 1, "S": VMID, "RSTN": 0, "B": reg.FIELDS["B"][4],
              "T": reg.FIELDS["T"][4], "W": reg.FIELDS["W"][4], "WR": reg.FIELDS["W"][4], "N": N_RESET,
              "EN_REPLICA": 0, "lock": 0, "irq": 0}
PARKED_PINS = {"EN_BIAS": 1, "EN_RING": 1, "PRE": 1, "CAL": 1, "S": VMID, "RSTN": 0, "lock": 0, "irq": 1}


def differing(pins, wanted):
    return {name: pins[name] for name, level in wanted.items() if pins[name] != level}


def scaled_table(table, path, case):
    """A copy of a corner's table made too slow, too fast or too flat for calibration to succeed.

    Too slow: band 0 at VHI two thirds of N_MAX f_ref. Too fast: band 15 at VLO 1.5 times
    N_MIN f_ref. Too flat: every band's gain about VMID a tenth of its own, so the trim's code
    lands far above CODE_MAX.
    """
    data = json.loads(Path(table).read_text())
    vtune = np.asarray(data["vtune_v"])
    middle = int(np.argmin(np.abs(vtune - data["vdd_v"] / 2)))
    bands = np.asarray(data["band_hz"])
    if case == "slow":
        bands = bands * (2 / 3) * reg.N_MAX * data["f_ref_hz"] / bands[0, -1]
    elif case == "fast":
        bands = bands * 1.5 * reg.N_MIN * data["f_ref_hz"] / bands[15, 0]
    else:
        bands = bands[:, [middle]] + 0.1 * (bands - bands[:, [middle]])
    data["band_hz"] = bands.tolist()
    data["generator"] = f"benches/logic_tb.py from {table}: made too {case}"
    Path(path).write_text(json.dumps(data))
    return load_table(path)


async def failing(harness, table, n, name, expect, replica_scale=1.0):
    """A calibration that can't succeed: CAL_FAIL, the loop parked, LOCK never."""
    checks = harness.checks
    await begin(harness, table, n)
    harness.plant.replica_scale = replica_scale
    counts_before = len(harness.counts)
    await harness.run(LOCK_BOUND * 2, until=lambda pins: pins["state"] == reg.STATE_FAIL or pins["lock"])
    taken = harness.counts[counts_before:]
    allowed = table_calibrations(table, n)
    try:
        if expect == "window":
            band, code, word, band_failed, window_failed = replay(taken)
            windows = outcomes(control.window_search, lambda word: replica_scale * ideal_replica_count(table, word))
            checks.check(f"{name}: the rule fails",
                         not band_failed and code is not None and window_failed and all(failed for _, failed in windows),
                         f"rule {sorted(windows)} from the table; from the logic's counts band {band}, code {code}, "
                         f"window word {word} {'fails' if window_failed else 'passes'}; the window step must fail")
        else:
            band, code, _, band_failed, _ = replay(taken, window=False)
            checks.check(f"{name}: the rule fails",
                         all(code is None for _, code in allowed) and band_failed == (expect == "band") and code is None,
                         f"rule {sorted(allowed, key=str)} from the table; from the logic's counts the band search "
                         f"{'fails' if band_failed else 'passes'}, code {code}; the {expect} step must fail")
    except LookupError as error:
        checks.check(f"{name}: count sequence", False, str(error))
    status = await harness.status()
    checks.check(f"{name}: CAL_FAIL", status["CAL_FAIL"] == 1, f"CAL_FAIL {status['CAL_FAIL']}")
    parked_lock = False
    wrong = {}
    for _ in range(500):
        await harness.step()
        parked_lock |= bool(harness.pins["lock"])
        wrong.update(differing(harness.pins, PARKED_PINS))
    checks.check(f"{name}: parked", not wrong, f"pins off the parked levels: {wrong}")
    checks.check(f"{name}: no LOCK", not parked_lock, "LOCK held low for 500 cycles parked")


async def ref_loss(harness):
    """REF stopped under a locked loop while FB runs on: LOCK falls, LOL and irq rise without
    REF; with REF back, LOCK returns after LOCK_CYCLES in a row and nothing recalibrates."""
    checks = harness.checks
    before = dict(harness.pins)
    counts_before = len(harness.counts)
    bound = reg.REF_LOSS_EDGES + 4
    seen = await harness.stop_ref(bound + 8, REF_STOPPED_FB_PS)
    lost = [lock == 0 and irq == 1 and status["LOCK"] == 0 and status["LOL"] == 1 for lock, irq, status in seen]
    tripped = lost.index(True) + 1 if True in lost else None
    checks.check("REF stopped: LOCK falls, LOL and irq rise", before["lock"] and tripped is not None
                 and tripped <= bound and all(lost[tripped - 1:]),
                 f"after {tripped} FB edges of {REF_STOPPED_FB_PS} ps (at most {bound}), STATUS read without REF")

    back = harness.cycle
    states = set()
    returned = False
    for _ in range(2 * reg.LOCK_CYCLES):
        await harness.step()
        states.add(harness.pins["state"])
        if harness.pins["lock"]:
            returned = True
            break
    cycles = harness.cycle - back
    checks.check("REF back: LOCK after LOCK_CYCLES in a row", returned and reg.LOCK_CYCLES < cycles <= reg.LOCK_CYCLES + 8,
                 f"LOCK back in the {cycles}th cycle after REF's return (LOCK_CYCLES, then the loss's release "
                 f"and the INWIN sync: {reg.LOCK_CYCLES + 1} to {reg.LOCK_CYCLES + 8})")
    status = await harness.status()
    same = all(harness.pins[name] == before[name] for name in ("B", "T", "W", "N"))
    checks.check("REF back: no recalibration, LOL held", status["LOL"] == 1 and states == {reg.STATE_RUN} and same
                 and len(harness.counts) == counts_before,
                 f"LOL {status['LOL']}, states {sorted(states)}, band, code, trim and N held: {same}, "
                 f"{len(harness.counts) - counts_before} counts")
    harness.write("STATUS", 1 << reg.FIELDS["LOL"][1])
    await harness.run(3)
    status = await harness.status()
    checks.check("REF back: LOL cleared by writing 1", status["LOL"] == 0 and not harness.pins["irq"], f"{status}")


async def ref_loss_in_trim(harness, table):
    """REF stopped for TRIM_PAUSE_PS in the middle of the pump trim's count window: once REF is
    back the sequence restarts and calibrates as after START, with no CAL_FAIL and LOL held."""
    checks = harness.checks
    released = await begin(harness, table, N_RESET)
    meter = harness.dut.u_trim.u_meter
    inside = await harness.run(LOCK_BOUND, until=lambda pins: value(meter.phase) == 2
                               and value(meter.timer) == reg.TRIM_CYCLES // 2)
    pins = harness.pins
    period_ps = round(1e12 * pins["N"] / table.frequency(pins["B"], table.level(pins["S"])))
    seen = await harness.stop_ref(TRIM_PAUSE_PS // period_ps, period_ps)
    noticed = any(irq and status["LOL"] for _, irq, status in seen)

    back = harness.cycle
    restarted = await harness.run(8, until=lambda pins: pins["state"] == reg.STATE_BIAS)
    checks.check("REF stopped in the trim: restart", inside and noticed and restarted,
                 f"paused {len(seen)} FB edges of {period_ps} ps after {back - released} cycles, LOL and irq "
                 f"{'seen' if noticed else 'not seen'} without REF, "
                 + (f"state BIAS {harness.cycle - back} cycles after REF's return" if restarted
                    else "no restart within 8 cycles of REF's return"))
    if not restarted:
        return
    # the restart pulses in the cycle before BIAS shows, as a START write does
    harness.sequence_start = harness.cycle
    await calibrate(harness, table, N_RESET, "REF stopped in the trim", back)
    status = await harness.status()
    checks.check("REF stopped in the trim: LOL held", status["LOL"] == 1, f"{status}")


async def real_loss(harness, name, fault):
    """A fault of the plant under a locked loop, which the logic does not know of: LOCK must
    fall and LOL rise within REAL_LOSS_BOUND cycles."""
    locked = harness.pins["lock"]
    fault(harness.plant, harness.pins)
    start = harness.cycle
    dropped = await harness.run(REAL_LOSS_BOUND, until=lambda pins: not pins["lock"])
    cycles = harness.cycle - start
    await harness.run(2)
    status = await harness.status()
    harness.checks.check(f"{name}: LOL", locked and dropped and status["LOL"] == 1 and harness.pins["irq"],
                         f"LOCK fell {cycles} cycles after the fault (at most {REAL_LOSS_BOUND}), LOL {status['LOL']}, "
                         f"irq {harness.pins['irq']}")


async def drift(harness, table, name):
    """The replica walks slowly down by DRIFT and back up in lock, over a few recounts each way.
    The window must follow one word a move by the model's rule, LOCK must hold, and the word must
    end where a fresh search would put it."""
    checks = harness.checks
    released = await begin(harness, table, N_RESET)
    if not await calibrate(harness, table, N_RESET, f"{name}: calibration", released):
        return
    count = reg.WIN_WAIT + reg.WCYCLES + reg.COUNT_LATENCY
    period = reg.RECOUNT_CYCLES + 2 * count
    walk, rest = DRIFT_WALK * period, DRIFT_REST * period
    low = 1 - DRIFT
    scales = [1 - DRIFT * min(i / walk, 1) for i in range(walk + rest)]
    scales += [low + DRIFT * min(i / walk, 1) for i in range(walk + rest)]

    # INWIN forced low after the first move: the cycles still blanked when the move shows on
    # the pin, then LOL_RUN - 1 misses, which must keep LOCK only if the blank is there
    blanked = reg.WIN_BLANK + reg.INWIN_LATENCY - 2
    forced = blanked + reg.LOL_RUN - 1

    words, stretches = [harness.pins["W"]], []
    lock_held, replica = True, False
    at_low = None
    for index, scale in enumerate(scales):
        harness.plant.replica_scale = scale
        await harness.step()
        pins = harness.pins
        lock_held &= bool(pins["lock"])
        if pins["W"] != words[-1]:
            words.append(pins["W"])
            if len(words) == 2:
                harness.inwin_forced = [0] * forced
                forced_at = harness.cycle
        if len(words) == 2 and harness.cycle == forced_at + forced + reg.INWIN_LATENCY + 1:
            status = await harness.status()
            checks.check(f"{name}: INWIN blanked after a move", pins["lock"] and status["LOL"] == 0,
                         f"INWIN low for {forced} cycles from the second cycle of the new word on the pin, of which "
                         f"{blanked} blanked: LOCK {pins['lock']}, LOL {status['LOL']}")
        if pins["EN_REPLICA"] and not replica:
            stretches.append({"start": harness.cycle, "before": pins["W"], "counts": len(harness.counts)})
        elif replica and not pins["EN_REPLICA"]:
            stretches[-1].update(end=harness.cycle, after=pins["W"], taken=harness.counts[stretches[-1]["counts"]:])
        replica = bool(pins["EN_REPLICA"])
        if index == walk + rest - 1:
            at_low = pins["W"]
    harness.plant.replica_scale = 1.0
    stretches = [stretch for stretch in stretches if "end" in stretch]
    status = await harness.status()

    steps = [later - earlier for earlier, later in zip(words, words[1:])]
    checks.check(f"{name}: one word a move", steps and all(abs(step) == 1 for step in steps) and min(words) < words[0],
                 f"W went {words}")
    checks.check(f"{name}: LOCK held, no LOL", lock_held and status["LOL"] == 0,
                 f"LOCK {'held' if lock_held else 'fell'} over {len(scales)} cycles, LOL {status['LOL']}")

    lengths = sorted({stretch["end"] - stretch["start"] for stretch in stretches})
    gaps = sorted({later["start"] - earlier["end"] for earlier, later in zip(stretches, stretches[1:])})
    checks.check(f"{name}: replica off between recounts", stretches and set(lengths) <= {count, 2 * count}
                 and gaps == [reg.RECOUNT_CYCLES],
                 f"{len(stretches)} recounts, EN_REPLICA high for {lengths} cycles, low for {gaps} between them")

    wrong = []
    for stretch in stretches:
        taken = [(key, value) for kind, key, _, value in stretch["taken"] if kind == "recount"]

        def recorded(word):
            key, value = taken.pop(0)
            if key != word:
                raise LookupError(f"counted word {key} where the rule asks for {word}")
            return value
        try:
            ruled = control.answer(control.window_recount(stretch["before"]), recorded)
        except (LookupError, IndexError) as error:
            ruled = str(error)
        if ruled != stretch["after"] or taken:
            wrong.append((stretch["start"], stretch["before"], stretch["after"], ruled))
    checks.check(f"{name}: every recount by the rule", stretches and not wrong,
                 f"(cycle, W before, after, the rule's) where they differ: {wrong}")

    lowest, final = table_windows(table, low), table_windows(table)
    checks.check(f"{name}: W follows the drift", at_low in lowest and words[-1] in final,
                 f"W {at_low} at {low:.2f} of the replica's frequency (a fresh search: {sorted(lowest)}), "
                 f"{words[-1]} back at 1 (a fresh search: {sorted(final)})")


async def window_override(harness):
    """Writes of the window's override under a locked loop: the override turned on one word
    away, its word moved one more, and turned off. Each moves W on the second cycle after the
    write, as a recount's move does, and must blank the lock detector as one: INWIN is forced low
    from the cycle after the write for the blanked cycles and then LOL_RUN - 1 more, which keeps
    LOCK only if the blank is there and in the right cycles."""
    checks = harness.checks
    pins = harness.pins
    calibrated = pins["W"]
    if not checks.check("window override: locked before", pins["lock"] and pins["state"] == reg.STATE_RUN,
                        f"LOCK {pins['lock']}, state {pins['state']}"):
        return
    # towards the middle of the word, so that both steps stay inside it
    toward = 1 if calibrated <= control.WTRIM_MAX // 2 else -1
    harness.write("OVR_WTRIM", calibrated + toward)
    await harness.run(2)
    on = 1 << reg.FIELDS["WTRIM_OVR"][1]
    blanked = reg.WIN_BLANK + reg.INWIN_LATENCY
    for name, register, data, word in (("turned on", "OVERRIDE", on, calibrated + toward),
                                       ("word written", "OVR_WTRIM", calibrated + 2 * toward, calibrated + 2 * toward),
                                       ("turned off", "OVERRIDE", 0, calibrated)):
        before = harness.pins["W"]
        harness.write(register, data)
        await harness.step()
        written = harness.cycle
        harness.inwin_forced = [0] * (blanked + reg.LOL_RUN - 1)
        words, held = [], True
        for _ in range(200):
            await harness.step()
            words.append(harness.pins["W"])
            held &= bool(harness.pins["lock"])
        status = await harness.status()
        moved_at = next((index + 1 for index, level in enumerate(words) if level != before), None)
        checks.check(f"window override {name}: W moves as a recount does",
                     moved_at == 2 and set(words[1:]) == {word},
                     f"W {before} to {sorted(set(words))}, moved {moved_at} cycles after the write's cycle "
                     f"({written}), {word} wanted 2 cycles after")
        checks.check(f"window override {name}: blanked, LOCK held", held and status["LOL"] == 0,
                     f"INWIN low for {blanked + reg.LOL_RUN - 1} cycles from the one after the write's, "
                     f"{blanked} of them blanked: LOCK {'held' if held else 'fell'}, LOL {status['LOL']}")


@cocotb.test()
async def logic_cases(dut):
    checks = Checks(os.environ["LOGIC_RESULTS"], dut._log)
    tables = json.loads(os.environ["LOGIC_TABLES"])
    run_dir = Path(os.environ["LOGIC_RESULTS"]).parent
    harness = Harness(dut, checks)

    # every N at every corner
    for corner, path in tables.items():
        table = load_table(path)
        for n in range(reg.N_MIN, reg.N_MAX + 1):
            released = await begin(harness, table, n)
            await calibrate(harness, table, n, f"{corner} N={n}", released, hold=LOCKED_HOLD)

    typical = load_table(tables["tt"])

    # calibrations that can't succeed, each followed by START with a good plant
    for case, n, step in (("slow", reg.N_MAX, "band"), ("fast", reg.N_MIN, "band"), ("flat", N_RESET, "trim")):
        table = scaled_table(tables["tt"], run_dir / f"{case}.json", case)
        await failing(harness, table, n, f"too {case}", step)
    for name, scale in (("WCLK dead", 0.0), ("replica too fast", REPLICA_TOO_FAST)):
        await failing(harness, typical, N_RESET, name, "window", replica_scale=scale)
    harness.plant = plant.Plant(typical, seed=1)
    harness.write("CTRL", 1 << reg.FIELDS["START"][1])
    start = harness.cycle
    await harness.run(2)
    await calibrate(harness, typical, N_RESET, "START after a failure", start)

    await ref_loss_in_trim(harness, typical)

    # reset in the middle of calibration, after N was written
    await begin(harness, typical, 20)
    await harness.run(400)
    state = harness.pins["state"]
    harness.dut.rst_n.value = 0
    await harness.run(3)
    wrong = differing(harness.pins, RESET_PINS)
    checks.check("reset during calibration", state in (reg.STATE_BAND, reg.STATE_TRIM) and not wrong,
                 f"asserted in state {state}; pins off their reset levels: {wrong}")
    released = harness.cycle
    harness.dut.rst_n.value = 1
    if not len(typical.replica_hz):
        await harness.run(RESET_SYNC)
        harness.write("OVERRIDE", 1 << reg.FIELDS["WTRIM_OVR"][1])
    await calibrate(harness, typical, N_RESET, "after reset during calibration", released)

    # N rewritten while locked: the divider takes it once the loop is open
    harness.write("NDIV", 20)
    start = harness.cycle
    trace = []
    for _ in range(4):
        await harness.step()
        trace.append((harness.pins["N"], harness.pins["RSTN"]))
    n_moved = next((index for index, (n, _) in enumerate(trace) if n == 20), None)
    opened = next((index for index, (_, rstn) in enumerate(trace) if not rstn), None)
    checks.check("N written while locked: N after RSTN falls", None not in (n_moved, opened) and n_moved >= opened,
                 f"N and RSTN in the cycles after the write: {trace}")
    checks.check("N written while locked: recalibrates", not harness.pins["lock"] and harness.pins["N"] == 20
                 and harness.pins["state"] == reg.STATE_BIAS, f"pins {harness.pins}")
    await calibrate(harness, typical, 20, "N written while locked", start)

    # refused N
    before = dict(harness.pins)
    refused = {}
    for word in (reg.N_MAX + 1, reg.N_MIN - 1, 0, 31, 0x20 | 20):
        harness.write("NDIV", word)
        await harness.run(2)
        refused[word] = (await harness.status())["N_ERR"]
    held = True
    for _ in range(200):
        await harness.step()
        held &= all(harness.pins[name] == before[name] for name in ("N", "B", "T", "W", "lock", "state"))
    checks.check("refused N: error bit", all(refused.values()), f"N_ERR after each word: {refused}")
    checks.check("refused N: nothing changes", held and await harness.read("NDIV") == 20,
                 f"N, band, code, trim, LOCK and state held for 200 cycles")
    harness.write("STATUS", 1 << reg.FIELDS["N_ERR"][1])
    await harness.run(2)
    checks.check("refused N: error bit cleared", (await harness.status())["N_ERR"] == 0, "by writing 1")

    # LOL_RUN - 1 misses in a row keep LOCK, however often they come; LOL_RUN drop it
    short = ([0] * (reg.LOL_RUN - 1) + [1]) * 3
    harness.inwin_forced = list(short)
    dropped = await harness.run(len(short) + 20, until=lambda pins: not pins["lock"])
    checks.check(f"LOL: {reg.LOL_RUN - 1} misses in a row keep LOCK", not dropped and not (await harness.status())["LOL"],
                 f"misses at {[i for i, level in enumerate(short) if not level]}")
    full = [0] * reg.LOL_RUN
    harness.inwin_forced = list(full)
    last_miss = harness.cycle + len(full) - 1
    dropped = await harness.run(len(full) + 4, until=lambda pins: not pins["lock"])
    await harness.run(2)
    status = await harness.status()
    checks.check(f"LOL: {reg.LOL_RUN} misses in a row drop LOCK", dropped and status["LOL"] == 1 and harness.pins["irq"],
                 f"LOCK {harness.pins['lock']}, LOL {status['LOL']}, irq {harness.pins['irq']}")
    returned = await harness.run(reg.LOCK_CYCLES * 2, until=lambda pins: pins["lock"])
    wanted = last_miss + 1 + reg.LOCK_CYCLES + LOCK_LATENCY
    checks.check("LOL: LOCK returns after LOCK_CYCLES in a row", returned and harness.cycle - 1 == wanted,
                 f"LOCK back in cycle {harness.cycle - 1}, {wanted} expected")
    status = await harness.status()
    checks.check("LOL: sticky, no recalibration", status["LOL"] == 1 and harness.pins["state"] == reg.STATE_RUN,
                 f"LOL {status['LOL']}, state {harness.pins['state']}")
    harness.write("STATUS", 1 << reg.FIELDS["LOL"][1])
    await harness.run(2)
    status = await harness.status()
    checks.check("LOL: cleared by writing 1", status["LOL"] == 0 and status["LOCK"] == 1, f"{status}")

    await ref_loss(harness)

    # real losses of lock, each followed by START
    for name, fault in (("ring a band away", lambda analog, pins: setattr(analog, "band_forced", pins["B"] + 1 if pins["B"] < 15 else 14)),
                        ("divider at N + 1", lambda analog, pins: setattr(analog, "n_forced", pins["N"] + 1))):
        await real_loss(harness, name, fault)
        harness.plant.band_forced = harness.plant.n_forced = None
        harness.write("STATUS", 1 << reg.FIELDS["LOL"][1])
        harness.write("CTRL", 1 << reg.FIELDS["START"][1])
        start = harness.cycle + 1
        await harness.run(3)
        await calibrate(harness, typical, 20, f"{name}: START", start)

    await window_override(harness)

    # overrides of band, code and trim skip their steps
    held = {"B": harness.pins["B"], "T": harness.pins["T"], "W": harness.pins["W"]}
    harness.write("OVR_BAND", held["B"])
    harness.write("OVR_CODE", held["T"])
    harness.write("OVR_WTRIM", held["W"])
    harness.write("OVERRIDE", sum(1 << reg.FIELDS[name][1] for name in ("BAND_OVR", "CODE_OVR", "WTRIM_OVR")))
    harness.write("CTRL", 1 << reg.FIELDS["START"][1])
    await harness.run(6)
    start, counts_before = harness.cycle - 1, len(harness.counts)
    locked = await harness.run(LOCK_BOUND, until=lambda pins: pins["lock"])
    pins = harness.pins
    checks.check("overrides: steps skipped", len(harness.counts) == counts_before and not pins["EN_REPLICA"],
                 f"{len(harness.counts) - counts_before} counts taken")
    checks.check("overrides: pins", all(pins[name] == level for name, level in held.items()),
                 f"pins {[pins[name] for name in held]}, overrides {list(held.values())}")
    checks.check("overrides: lock", locked, f"LOCK after {harness.cycle - start} cycles")
    harness.write("OVERRIDE", 0)
    await harness.run(2)

    # the replica drifting in lock, at the corner with the most words to the per cent
    await drift(harness, load_table(tables["ff"]), "replica drift at ff")

    checks.check("pins known in every cycle", harness.unknown_pins == 0, f"{harness.unknown_pins} cycles with x or z")
    checks.close()
