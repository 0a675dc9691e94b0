import dataclasses

import numpy as np
import pytest

from model import control, params
from model.control import VHI, VLO, VMID
from tests.test_model_params import CASE


def counter(vmid, vhi=None, vlo=None):
    """Counts from lists by band, and a log of what was asked."""
    asked = []

    def count(ask):
        asked.append(ask)
        band, level, _ = ask
        return {VMID: vmid, VHI: vhi, VLO: vlo}[level][band]
    return count, asked


def search(vmid, vhi=None, vlo=None):
    count, asked = counter(vmid, vhi, vlo)
    return control.answer(control.band_search(), count), [(band, level) for band, level, _ in asked]


def test_band_search_takes_the_band_nearest_the_target():
    (band, failed), asked = search([100 - 5 * band for band in range(16)])
    assert (band, failed) == (7, False)
    assert asked == [(8, VMID), (4, VMID), (6, VMID), (7, VMID), (8, VMID)]


def test_band_search_moves_to_the_slower_band_when_it_is_nearer():
    counts = [100 - 5 * band for band in range(16)]
    counts[7], counts[8] = 70, 63
    assert search(counts)[0] == (8, False)


def test_band_search_gives_a_tie_to_the_faster_band():
    counts = [100 - 5 * band for band in range(16)]
    counts[7], counts[8] = 66, 62
    assert search(counts)[0] == (7, False)


def test_band_search_counts_band_zero_when_every_candidate_is_slow():
    counts = [63 - band for band in range(16)]
    (band, failed), asked = search(counts, vhi=[70] * 16)
    assert (band, failed) == (0, False)
    assert asked[-2:] == [(0, VMID), (0, VHI)]


def test_band_search_fails_when_band_zero_is_slow_even_at_vhi():
    counts = [63 - band for band in range(16)]
    (band, failed), _ = search(counts, vhi=[63] * 16)
    assert (band, failed) == (0, True)


def test_band_search_fails_when_band_fifteen_is_fast_even_at_vlo():
    counts = [200 - band for band in range(16)]
    (band, failed), asked = search(counts, vlo=[65] * 16)
    assert (band, failed) == (15, True)
    assert asked == [(8, VMID), (12, VMID), (14, VMID), (15, VMID), (15, VLO)]
    (band, failed), _ = search(counts, vlo=[64] * 16)
    assert (band, failed) == (15, False)


@pytest.mark.parametrize("dcount, code", [(50, 60), (49, None), (200, 15), (205, 15), (207, None),
                                          (121, 25), (0, None), (-3, None)])
def test_trim_rounds_k_over_dcount_and_refuses_codes_outside_the_range(dcount, code):
    assert control.TRIM_K == pytest.approx(8960 / 3)
    assert control.trim_code(dcount) == code


def test_trim_counts_vlo_then_vhi_in_the_chosen_band():
    asked = []

    def count(ask):
        asked.append(ask)
        return {VLO: 1000, VHI: 1121}[ask[1]]
    assert control.answer(control.pump_trim(6), count) == 25
    assert asked == [(6, VLO, 256), (6, VHI, 256)]


def test_window_search_keeps_each_bit_while_the_replica_is_too_fast(monkeypatch):
    monkeypatch.setattr(control, "WTARGET", 111)
    asked = []

    def count(word):
        asked.append(word)
        return 200 - 2 * word
    assert control.answer(control.window_search(), count) == (44, False)
    assert asked == [32, 48, 40, 44, 46, 45]


@pytest.mark.parametrize("counts, word, failed, extra", [
    (lambda word: 0, 0, True, [0]),              # WCLK dead
    (lambda word: 108 + (word == 0), 0, False, [0]),  # word 0 is right
    (lambda word: 400 - 2 * word, 63, True, []),  # the replica too fast at every word
    (lambda word: 108 + (word < 63) * 10, 62, False, []),
])
def test_window_search_fails_at_either_end_on_the_wrong_side(counts, word, failed, extra):
    asked = []

    def count(trial):
        asked.append(trial)
        return counts(trial)
    assert control.answer(control.window_search(), count) == (word, failed)
    assert asked[6:] == extra


@pytest.mark.parametrize("word, counts, moved_to, asked", [
    (23, {23: 108}, 22, [23]),
    (23, {23: 109, 24: 108}, 23, [23, 24]),
    (23, {23: 109, 24: 109}, 24, [23, 24]),
    (0, {0: 50}, 0, [0]),
    (63, {63: 200}, 63, [63]),
])
def test_window_recount_moves_one_word_towards_the_search(word, counts, moved_to, asked):
    seen = []

    def count(trial):
        seen.append(trial)
        return counts[trial]
    assert control.answer(control.window_recount(word), count) == moved_to
    assert seen == asked


def test_calibration_from_the_table_at_four_gigahertz():
    table = params.load(CASE)
    chosen = control.calibrate_from_table(table, 16)
    # bands 8 and 9 run at 4.149 and 3.922 GHz at VMID: counts 66 and 62, a tie, so the faster
    counts = np.floor(64 * table.band_hz[8:10, 3] / 4e9)
    assert counts == pytest.approx([66, 62])
    assert chosen.band == 8
    assert chosen.code == 24
    assert not chosen.failed


def scaled(table, factor):
    return dataclasses.replace(table, band_hz=table.band_hz * factor)


def test_bring_up_locks_on_the_plant(monkeypatch):
    # the made-up table's replica was written for a target of 111
    monkeypatch.setattr(control, "WTARGET", 111)
    table = params.load(CASE)
    result = control.bring_up(table, 16, 3000)
    assert result.locked and not result.cal_fail
    assert result.code in (24, 25)
    assert 1100 < result.cycles < 1500

    # over 128 cycles the replica counts 112.6 edges at word 34 and 110.6 at word 35
    assert result.wtrim == 34


@pytest.mark.parametrize("factor, n, band", [(0.4, 24, 0), (2.5, 12, 15)])
def test_bring_up_parks_when_no_band_reaches(factor, n, band):
    table = scaled(params.load(CASE), factor)
    result = control.bring_up(table, n, 3000)
    assert result.cal_fail and not result.locked
    assert result.band == band
    assert result.cycles < 600


def test_plant_counts_what_the_ring_runs():
    table = params.load(CASE)
    from model.plant import Controls, Plant
    plant = Plant(table, noise=False)
    ctl = Controls(en_bias=True, en_ring=True, pre=True, cal=True, sel=VHI, band=9, n=16)
    for _ in range(16):
        plant.cycle(ctl)
    edges = sum(len(plant.cycle(ctl).fb_edges) for _ in range(256))
    expected = 256 * table.frequency(9, table.level(VHI)) / (16 * table.f_ref_hz)
    assert abs(edges - expected) < 1


class Scripted:
    """A plant whose INWIN follows a script once the loop is closed. Its divider gives one edge a
    cycle in bands 0 to 7 and none slower, and one more every third cycle at VHI."""

    def __init__(self, script):
        self.script = list(script)
        self.cycles = 0

    def cycle(self, ctl):
        from model.plant import Outputs
        self.cycles += 1
        edges = [1e-9] if ctl.band <= 7 else []
        if edges and ctl.sel == VHI and self.cycles % 3 == 0:
            edges.append(2e-9)
        inwin = bool(self.script.pop(0)) if ctl.rstn and self.script else False
        return Outputs(fb_edges=edges, inwin=inwin)


def run_watch(script):
    logic = control.Logic(16)
    plant = Scripted(script)
    seen = []
    assert logic.ctl.band == 0
    for _ in range(5000):
        if not plant.script or logic.cal_fail:
            break
        logic.clock(plant.cycle(logic.ctl))
        if logic.closed:
            seen.append((logic.lock, logic.loss))
    return seen


def test_lock_needs_64_consecutive_cycles_in_the_window():
    seen = run_watch([1] * 63 + [0] + [1] * 70)
    first = next(index for index, (lock, _) in enumerate(seen) if lock)

    # The break in closed cycle 64 restarts the count, and INWIN reaches the watch a cycle late;
    # seen[0] is the state before the first closed cycle.
    assert first == 64 + 64 + control.INWIN_LATENCY


@pytest.mark.parametrize("misses, lost", [([0] * 8, True), ([0, 1] * 40 + ([0] * 7 + [1]) * 4, False)])
def test_loss_of_lock_takes_eight_misses_in_a_row(misses, lost):
    seen = run_watch([1] * 70 + misses + [1] * 80)
    locks = [lock for lock, _ in seen]
    assert any(locks)
    assert seen[-1][1] == lost
    if lost:
        # the sticky flag stays, and LOCK returns after 64 more cycles in the window
        assert locks[-1] and not all(locks[locks.index(True):])


@pytest.mark.parametrize("inwin, events", [
    ([0] * 8 + [1] * 64 + [0] * 8, 2),
    ([0] * 8 + [1] * 63 + [0] * 8, 1),
    (([0] * 7 + [1]) * 100, 0),
    ([1] * 1000, 0),
])
def test_loss_events_follow_the_rule(inwin, events):
    assert control.loss_events([bool(hit) for hit in inwin]) == events


class Recounted(Scripted):
    """Scripted's divider and a replica that counts one edge a cycle below edge_word and none
    from it on. INWIN is high in the closed loop except for misses cycles from the first cycle
    that shows a new window word."""

    def __init__(self, misses):
        super().__init__([])
        self.edge_word = 20
        self.misses = misses
        self.word = None
        self.left = 0
        self.moved_at = []

    def cycle(self, ctl):
        out = super().cycle(ctl)
        if self.word is not None and ctl.wtrim != self.word:
            self.left = self.misses
            self.moved_at.append(self.cycles)
        self.word = ctl.wtrim
        out.wclk_edges = [1e-9] if ctl.en_replica and ctl.wreplica < self.edge_word else []
        out.inwin = ctl.rstn and not self.left
        self.left = max(self.left - 1, 0)
        return out


def run_recount(misses):
    logic = control.Logic(16, window=True)
    plant = Recounted(misses)
    replica = []
    while not logic.lock:
        logic.clock(plant.cycle(logic.ctl))
    assert logic.ctl.wtrim == 19 and not logic.window_failed
    plant.edge_word = 18
    for _ in range(control.RECOUNT_CYCLES + 300):
        logic.clock(plant.cycle(logic.ctl))
        replica.append(logic.ctl.en_replica)
    return logic, plant, replica


# the new word's first WIN_BLANK cycles are blanked, then LOL_RUN misses in a row drop LOCK
@pytest.mark.parametrize("misses, lost", [(control.WINDOW_BLANK + control.LOSS_RUN - 1, False),
                                          (control.WINDOW_BLANK + control.LOSS_RUN, True)])
def test_recount_moves_the_window_one_word_and_blanks_inwin(misses, lost):
    logic, plant, replica = run_recount(misses)
    count = control.WINDOW_WAIT + control.WCYCLES + control.COUNT_LATENCY

    # the replica's word 19 now counts none, so the window steps down to 18 after one count, which
    # starts RECOUNT_CYCLES + 1 cycles after LOCK's first (replica[0] is the pins' second)
    assert logic.ctl.wtrim == 18 and logic.moves and logic.moves[-1][1] == 18
    assert replica.index(True) == control.RECOUNT_CYCLES and sum(replica) == count
    assert logic.loss == lost


def test_lock_falling_stops_a_recount_without_a_move():
    logic = control.Logic(16, window=True)
    plant = Recounted(0)
    while not logic.lock:
        logic.clock(plant.cycle(logic.ctl))
    plant.edge_word = 18
    for _ in range(control.RECOUNT_CYCLES + 50):
        logic.clock(plant.cycle(logic.ctl))
    assert logic.ctl.en_replica

    # eight misses drop LOCK; the recount stops two cycles later, as the RTL's pins do
    plant.left = control.LOSS_RUN
    replica = []
    for _ in range(control.LOSS_RUN + 4):
        logic.clock(plant.cycle(logic.ctl))
        replica.append(logic.ctl.en_replica)
    assert logic.loss and logic.ctl.wtrim == 19 and logic.ctl.wreplica == 19
    assert replica.index(False) == control.LOSS_RUN + control.INWIN_LATENCY + 1
