#!/usr/bin/env python3
"""Power bench: the whole IP locked at 6.0 GHz (N = 24), average supply power."""

import sys

import spicerun
from spicerun import SimulationFailed, report

import measure
import pllrun
from pllrun import Corner, Setup

N = 24
STEPS = 50

# trap can stall on REF's first edge at the 2 ps cap ("timestep too small" at ff, CI run of
# commit 163a27b); the run is then taken once more at about 1.1 ps
FINE_STEPS = 150

# The loop closes on the first FB edge after 3 ns (about 4 ns), and the open-loop run counts
# the ring from 1.5 ns, where it is within 0.06% of its period, up to that edge. A tenth of a
# percent of frequency is a tenth of a percent of power at most.
CLOSE_AFTER = 3e-9

# In lock the supply current repeats every reference cycle, so one whole cycle gives the average;
# the cycle before it lets the PFD and pump take up their locked pattern from reset.
CYCLES = 2
AVERAGED = 1


def main():
    # the replica runs through both decks, as the logic's recount would run it in lock at its worst
    corner = Corner("power", replica=True)
    setup = Setup(n=N, vtune=corner.vdd / 2)
    corner.presets(setup)

    # one open-loop run for the FB edge, then the locked run at the VTUNE it points to
    closing = corner.open_loop(setup, CLOSE_AFTER, STEPS, tries=1,
                               count_from=pllrun.SEARCH_START, to_release=False)
    closing = corner.retune(setup, closing)
    try:
        run = corner.closed("power", setup, closing, CYCLES, STEPS)
    except SimulationFailed as failure:
        print(f"power: {failure}; once more at {FINE_STEPS} steps a ring cycle", file=sys.stderr, flush=True)
        run = corner.closed("power_fine", setup, closing, CYCLES, FINE_STEPS)
    ref = corner.edges(run, "v(ref)")
    report("total_mw", pllrun.power_mw(corner.vdd, run, ref, AVERAGED), 4)

    # ring cycles over the averaged reference cycle, N when the loop holds the ring there
    report("averaged_ratio", measure.ratio(ref, corner.edges(run, "v(ckout)"), AVERAGED), 7)
    report("replica_ghz", pllrun.replica_ghz(corner, run), 5)
    report("band", setup.band)
    report("code", setup.code)
    report("ms_per_step", run.ms_per_step, 4)
    report("simulated_minutes", corner.minutes, 4)


if __name__ == "__main__":
    spicerun.main(main)
