"""False loss of lock: the lock watch's rule on a locked loop's error at the lock margin."""

from dataclasses import dataclass

import numpy as np

from . import control, loop, noise

# the pfdcp row's least margin of the static error inside the window edge on its side
MARGIN_S = 10e-12
CYCLES = 2 ** 20
SEEDS = {"high": (1, 2, 3, 4), "low": (5, 6, 7, 8)}


@dataclass
class Run:
    side: str
    seed: int
    static_s: float
    sigma_s: float
    misses: int
    longest: int
    events: int


@dataclass
class Check:
    word: int
    lo_s: float
    hi_s: float
    budget_sigma_s: float
    runs: list

    @property
    def events(self):
        return sum(run.events for run in self.runs)


def window_word(table):
    """The word the window search ends on. A replica count can come out one either side of
    its ideal, so the search can end on more than one word, and the narrowest window of those
    is taken, as its far edge is nearest the error. A table without a replica leaves the trim
    at its reset word."""
    if len(table.replica_hz) == 0:
        return control.WTRIM_RESET
    outcomes = loop.outcomes(control.window_search,
                             lambda word: loop.counts(control.WCYCLES * table.replica(word) / table.f_ref_hz))
    words = {word for word, failed in outcomes if not failed}
    if not words:
        raise ValueError("the window search fails on the table's replica")
    return min(words, key=lambda word: (table.window(word)[1] - table.window(word)[0], word))


def longest_run(flags):
    """The most True values in a row."""
    edges = np.diff(np.concatenate(([0], np.asarray(flags, np.int8), [0])))
    starts, ends = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    return int(np.max(ends - starts)) if starts.size else 0


def false_losses(table, margin=MARGIN_S, cycles=CYCLES, seeds=SEEDS):
    """LOL events of the logic's rule with the static error margin inside each window edge and
    the budget's random error on top, one run of cycles locked cycles a seed."""
    word = window_word(table)
    lo, hi = table.window(word)
    if not lo + margin <= hi - margin:
        raise ValueError(f"window {lo * 1e12:.2f} to {hi * 1e12:.2f} ps at word {word} is narrower than "
                         f"twice the {margin * 1e12:g} ps margin")
    budget = noise.pfd_error(table)
    density = budget.total_density()
    statics = {"high": hi - margin, "low": lo + margin}

    runs = []
    for side, side_seeds in seeds.items():
        for seed in side_seeds:
            random = noise.gaussian_series(budget.freq_hz, density, table.t_ref, cycles, seed)
            error = statics[side] + random
            inwin = (lo < error) & (error < hi)
            runs.append(Run(side, seed, statics[side], float(np.std(random)), int(np.count_nonzero(~inwin)),
                            longest_run(~inwin), control.loss_events(inwin.tolist())))
    return Check(word, lo, hi, budget.total_sigma_s, runs)
