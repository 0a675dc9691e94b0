#!/usr/bin/env python3
"""Power bench: the whole IP locked at 6.0 GHz (N = 24), average supply power."""

import spicerun
from spicerun import report

import pllrun
from pllrun import Loop, Setup

N = 24
CYCLES = 6          # two to settle from closing, then four averaged


def main():
    loop = Loop(tag="power")
    setup = loop.presets(Setup(n=N), report=print)
    fb = loop.aligned(setup, report=print, tolerance=1e-3)
    run = loop.closed(setup, "power", CYCLES, 50, fb, report=print)
    ref = loop.edges(run, "v(ref)")
    report("total_mw", pllrun.power_mw(loop, run, ref, CYCLES - 2), 4)
    report("band", setup.band)
    report("ms_per_step", run.ms_per_step, 4)
    report("minutes", run.minutes, 4)


if __name__ == "__main__":
    spicerun.main(main)
