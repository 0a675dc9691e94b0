import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bringup  # noqa: E402
from model import regmap  # noqa: E402
from model.registers import RegisterBlock, place  # noqa: E402

TABLE = ROOT / "model" / "tables" / "tt.json"
ADDRESS = regmap.ADDRESS
STATUS = ADDRESS["STATUS"]
BUSY, LOCK, LOL = place("BUSY", 1), place("LOCK", 1), place("LOL", 1)
CAL_FAIL, N_ERR = place("CAL_FAIL", 1), place("N_ERR", 1)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return bringup.build(tmp_path_factory.mktemp("bringup"))


class Scripted:
    """A register block that answers STATUS from a script, one word a poll (the last repeats),
    and the other addresses from a table; it logs every access."""

    def __init__(self, script, after_n=0, others=None):
        self.script = list(script)
        self.after_n = after_n
        self.others = {ADDRESS["STATE"]: regmap.STATE_RUN, ADDRESS["BAND"]: 6, ADDRESS["CODE"]: 28,
                       ADDRESS["WTRIM"]: 23, **(others or {})}
        self.log = []
        self.started = False

    def read(self, address):
        self.log.append(("R", address))
        if address != STATUS:
            return self.others.get(address, 0)
        if not self.started:
            return self.after_n
        word = self.script[0]
        if len(self.script) > 1:
            self.script.pop(0)
        return word

    def write(self, address, data):
        self.log.append(("W", address, data))
        if address == ADDRESS["CTRL"] and data & place("START", 1):
            self.started = True


def bring_up(library, block, n=16, **fields):
    config = bringup.Config()
    library.pll_config_default(config, n)
    for name, value in fields.items():
        setattr(config, name, value)
    return bringup.call(library, block.read, block.write, config)


def test_locks_after_the_calibration_and_clears_lol_once(library):
    block = Scripted([BUSY] * 5 + [0] * 3 + [LOCK])
    result, report = bring_up(library, block, confirm_polls=10)
    assert result == "locked"
    assert (report.band, report.code, report.wtrim, report.polls) == (6, 28, 23, 9)
    writes = [entry[1:] for entry in block.log if entry[0] == "W"]
    assert (ADDRESS["NDIV"], 16) in writes and (ADDRESS["CTRL"], place("START", 1)) in writes
    # LOL cleared before the overrides and once after the calibration, never in between
    start = writes.index((ADDRESS["CTRL"], place("START", 1)))
    assert writes[start + 1:] == [(STATUS, LOL)]
    polls = [index for index, entry in enumerate(block.log) if entry == ("R", STATUS)]
    cleared = block.log.index(("W", STATUS, LOL), block.log.index(("W", ADDRESS["CTRL"], place("START", 1))))
    assert sum(index < cleared for index in polls) == 1 + 5 + 1
    # the confirm polls come after LOCK: ten more
    assert len(polls) == 1 + 9 + 10


def test_overrides_are_written_before_n(library):
    block = Scripted([LOCK])
    bring_up(library, block, overrides=0x5, band=9, code=40, wtrim=17)
    writes = [entry[1:] for entry in block.log if entry[0] == "W"]
    ndiv = writes.index((ADDRESS["NDIV"], 16))
    assert {(ADDRESS["OVR_BAND"], 9), (ADDRESS["OVR_CODE"], 40), (ADDRESS["OVR_WTRIM"], 17),
            (ADDRESS["OVERRIDE"], 0x5)} <= set(writes[:ndiv])


@pytest.mark.parametrize("script, after_n, fields, expected", [
    ([BUSY], N_ERR, {}, "n_refused"),
    ([BUSY] * 3 + [CAL_FAIL], 0, {}, "cal_failed"),
    ([BUSY], 0, {"lock_polls": 50}, "timeout"),
    ([0], 0, {"lock_polls": 50}, "timeout"),
    ([BUSY] * 3 + [BUSY | LOL], 0, {}, "ref_lost"),
    ([BUSY, 0, LOL], 0, {}, "ref_lost"),
    ([BUSY, LOCK, LOCK, LOCK | LOL], 0, {"confirm_polls": 10}, "lock_lost"),
    ([BUSY, LOCK, LOCK, 0], 0, {"confirm_polls": 10}, "lock_lost"),
    ([0xff], 0, {}, "bus_error"),
    ([BUSY, 0x20], 0, {}, "bus_error"),
])
def test_every_failure_has_its_own_result(library, script, after_n, fields, expected):
    assert bring_up(library, Scripted(script, after_n), **fields)[0] == expected


def test_the_poll_budget_is_exact(library):
    block = Scripted([BUSY] * 49 + [LOCK])
    assert bring_up(library, block, lock_polls=50, confirm_polls=0)[0] == "locked"
    block = Scripted([BUSY] * 50 + [LOCK])
    result, report = bring_up(library, block, lock_polls=50, confirm_polls=0)
    assert result == "timeout" and report.polls == 50


def test_a_refused_n_clears_its_error_and_starts_nothing(library):
    block = Scripted([LOCK], after_n=N_ERR)
    assert bring_up(library, block, n=25)[0] == "n_refused"
    writes = [entry[1:] for entry in block.log if entry[0] == "W"]
    assert writes[-1] == (STATUS, N_ERR) and not any(address == ADDRESS["CTRL"] for address, _ in writes)


def test_an_n_wider_than_its_field_is_never_written(library):
    block = Scripted([LOCK])
    assert bring_up(library, block, n=48)[0] == "n_refused"
    assert not any(entry[0] == "W" and entry[1] == ADDRESS["NDIV"] for entry in block.log)


@pytest.mark.parametrize("state", [7, 0x10, 0xff])
def test_a_block_that_does_not_answer_is_a_bus_error(library, state):
    block = Scripted([LOCK], others={ADDRESS["STATE"]: state})
    assert bring_up(library, block)[0] == "bus_error"
    assert len(block.log) == 1


def test_an_exception_in_a_callback_ends_the_run(library):
    def read(address):
        raise KeyError("no bus")
    config = bringup.Config()
    library.pll_config_default(config, 16)
    with pytest.raises(KeyError):
        bringup.call(library, read, lambda address, data: None, config)


def test_the_model_locks_and_the_trace_closes_at_its_last_access(library, tmp_path):
    case = bringup.Case("n16", str(TABLE), 16, "locked")
    outcome = bringup.run(library, case, tmp_path)
    assert outcome.passed and outcome.result == "locked", outcome.detail
    lines = outcome.trace.read_text().splitlines()
    assert "table model/tables/tt.json" in lines and lines[-1] == f"end locked {outcome.cycles}"
    assert lines[-2].startswith(f"{outcome.cycles} R ")
    # the calibration the logic bench finds at tt and N = 16
    assert (outcome.report.band, outcome.report.code, outcome.report.wtrim) == (6, 28, 23)


@pytest.mark.parametrize("name, n, table, polls, expected", [
    ("refused", 25, None, None, "n_refused"),
    ("flat", 16, "flat", None, "cal_failed"),
    ("short", 16, None, bringup.SHORT_POLLS, "timeout"),
])
def test_cases_that_cannot_lock_are_reported(library, tmp_path, name, n, table, polls, expected):
    path = bringup.flat_table(TABLE, tmp_path / "flat.json") if table else str(TABLE)
    outcome = bringup.run(library, bringup.Case(name, path, n, expected, lock_polls=polls), tmp_path)
    assert outcome.result == expected and outcome.passed


def test_a_wrong_expectation_is_a_failure(library, tmp_path):
    outcome = bringup.run(library, bringup.Case("refused", str(TABLE), 25, "locked"), tmp_path)
    assert outcome.result == "n_refused" and not outcome.passed


def test_register_block_refuses_n_and_restarts_on_a_legal_one():
    block = RegisterBlock(bringup.params.load(TABLE))
    block.write(ADDRESS["NDIV"], 25)
    assert block.read(STATUS) & N_ERR and block.read(ADDRESS["NDIV"]) == regmap.FIELDS["N"][4]
    block.write(STATUS, N_ERR)
    assert not block.read(STATUS) & N_ERR

    # let the first sequence run into its band search, then restart it with N = 20
    for _ in range(200):
        block.step()
    assert block.read(ADDRESS["STATE"]) == regmap.STATE_BAND and block.pins.en_ring
    block.write(ADDRESS["NDIV"], 20)
    seen = []
    for _ in range(3):
        pins = block.pins
        seen.append((block.read(ADDRESS["STATE"]), pins.en_ring, pins.n))
    # the state restarts at the next edge, the pins a cycle later and N a cycle after that
    assert seen == [(regmap.STATE_BIAS, True, 16), (regmap.STATE_BIAS, False, 16), (regmap.STATE_BIAS, False, 20)]


def test_register_block_reads_start_as_zero_and_ignores_unknown_addresses():
    block = RegisterBlock(bringup.params.load(TABLE))
    block.write(ADDRESS["OVR_CODE"], 0xff)
    assert block.read(ADDRESS["OVR_CODE"]) == 0x3f
    assert block.read(ADDRESS["CTRL"]) == 0 and block.read(0xf) == 0
    with pytest.raises(ValueError):
        block.read(0x10)
    with pytest.raises(ValueError):
        block.step(write=(ADDRESS["CTRL"], 1), read=STATUS)


def locked_block():
    block = RegisterBlock(bringup.params.load(TABLE))
    for _ in range(2000):
        if block.logic.lock:
            break
        block.step()
    assert block.logic.lock and block.pins.wtrim == 23
    return block


def force_misses(block, first, count):
    """INWIN low in the plant's cycles first to first + count - 1."""
    cycle = block.plant.cycle

    def forced(ctl):
        out = cycle(ctl)
        if first <= block.cycle < first + count:
            out.inwin = False
        return out
    block.plant.cycle = forced


@pytest.mark.parametrize("write, misses, lost", [
    (True, 12, False),
    (True, 13, True),
    (False, 8, True),
    (False, 7, False),
])
def test_an_override_write_under_lock_blanks_the_lock_detector(write, misses, lost):
    block = locked_block()
    block.write(ADDRESS["OVR_WTRIM"], 24)
    written = block.cycle
    block.write(ADDRESS["OVERRIDE"], place("WTRIM_OVR", 1) if write else 0)
    force_misses(block, written + 1, misses)
    words = []
    for _ in range(40):
        words.append(block.pins.wtrim)
        block.step()
    # W moves on the second cycle after the write's, and five cycles of INWIN are blanked
    assert words[:3] == ([23, 24, 24] if write else [23, 23, 23])
    assert bool(block.read(STATUS) & LOL) == lost
