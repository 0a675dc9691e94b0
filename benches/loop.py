#!/usr/bin/env python3
"""Loop bench: the whole IP locked at 4.0 GHz (N = 16), then a 50 ps step of REF."""

import time as clock

import numpy as np

import spicerun
from spicerun import report

from pllrun import F_REF, Loop, Setup

import measure

N = 16
CYCLES_A = 18       # two to settle from closing, then the 16 judged
STEP_AT = 4
STEP = 50e-12
CYCLES_B = 44       # the step, 24 cycles to settle, then the 16 judged


def note(text):
    print(text, flush=True)


def timing(prefix, run):
    report(f"{prefix}_ms_per_step", run.ms_per_step, 4)
    report(f"{prefix}_minutes", run.minutes, 4)


def main():
    started = clock.monotonic()
    corner = spicerun.corner()
    loop = Loop(tag="tr")
    setup = loop.presets(Setup(n=N), report=note)
    fb = loop.aligned(setup, report=note)
    report("presets_minutes", (clock.monotonic() - started) / 60, 4)
    report("band", setup.band)
    report("code", setup.code)
    report("vtune_preset_v", setup.vtune)
    report("kvco_ghz_per_v", setup.kvco / 1e9)

    # run B on transistors: REF 50 ps late at cycle 4, lock error over the last 16 cycles.
    # 5 R1 C1 (about 200 cycles) would take an hour a corner, so the run stops after 44.
    run = loop.closed(setup, "run_b", CYCLES_B, 50, fb, step_at=STEP_AT, step=STEP, report=note)
    ref, fb_b = loop.edges(run, "v(ref)"), loop.edges(run, "v(fbclk)")
    error = measure.lock_error(ref, fb_b, 16)
    title = f"50 ps REF step at {corner['name']} (schematic)"
    measure.lock_transient_png(ref, fb_b, loop.folder / f"lock_{corner['name']}.png", title=title)
    report("lock_error_ps", abs(error) * 1e12, 4)
    timing("b", run)

    # the pump and detector's static phase error, so run A starts where the loop rests
    _, errors = measure.phase_errors(ref, fb_b)
    offset = float(np.mean(errors[-16:]))
    report("static_error_ps", offset * 1e12, 4)

    # run A: in lock from the presets
    run = loop.closed(setup, "run_a", CYCLES_A, 200, fb, offset=offset, report=note)
    ref = loop.edges(run, "v(ref)")
    out = loop.edges(run, "v(ckout)")
    locked = loop.edges(run, "v(fbclk)")
    report("ratio", measure.ratio(ref, out, 16), 8)
    report("spur_dbc", measure.reference_spur(out, F_REF, 16).dbc, 4)
    report("dj_pp_ps", 1e12 * measure.deterministic_jitter(out, F_REF, 16), 4)
    report("a_phase_error_ps", 1e12 * measure.lock_error(ref, locked, 16), 4)
    timing("a", run)
    report("total_minutes", (clock.monotonic() - started) / 60, 4)


if __name__ == "__main__":
    spicerun.main(main)
