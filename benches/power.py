#!/usr/bin/env python3
"""Power bench: the whole IP locked at 6.0 GHz (N = 24), average supply power."""

import spicerun
from spicerun import report

import pllrun
from pllrun import Corner, Setup

N = 24
CLOSE_AFTER = 6e-9
CYCLES = 4          # one to settle from closing, then three averaged
STEPS = 50


def main():
    corner = Corner("power")
    setup = Setup(n=N, vtune=corner.vdd / 2)
    corner.presets(setup)
    closing = corner.open_loop(setup, CLOSE_AFTER, STEPS, tries=1)
    run = corner.closed("power", setup, closing, CYCLES, STEPS)
    ref = corner.edges(run, "v(ref)")
    report("total_mw", pllrun.power_mw(corner.vdd, run, ref, CYCLES - 1), 4)
    report("closing_ppm", pllrun.closing_ppm(corner, run, setup), 4)
    report("band", setup.band)
    report("code", setup.code)
    report("ms_per_step", run.ms_per_step, 4)
    report("simulated_minutes", corner.minutes, 4)


if __name__ == "__main__":
    spicerun.main(main)
