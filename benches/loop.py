#!/usr/bin/env python3
"""Loop bench: the whole IP locked at 4.0 GHz (N = 16), then a 50 ps step of REF."""

import math
import time as clock

import numpy as np

import spicerun
from spicerun import SimulationFailed, report

import pllrun
from pllrun import F_REF, T_REF, Loop, Setup

import measure

N = 16
CYCLES_A = 18       # two to settle from closing, then the 16 judged
STEP_AT = 8
STEP = 50e-12
CYCLES_CHECK = 10
LIMIT_MINUTES = 30

# blocks run behavioural in the settling run of the two-run form
OSCILLATOR = ("vi", "ring", "lvlbuf", "outbuf", "div")


def note(text):
    print(text, flush=True)


def timing(prefix, run):
    report(f"{prefix}_ms_per_step", run.ms_per_step, 4)
    report(f"{prefix}_minutes", run.minutes, 4)


def count_per_fb(loop, run, after):
    """Ring (CKOUT) edges between each pair of FB edges after a time."""
    fb = loop.edges(run, "v(fbclk)", after)
    out = loop.edges(run, "v(ckout)")
    return np.diff(np.searchsorted(out, fb))


def fitted(setup, vdd):
    """Behavioural vi and ring through the three forced points of the band at this corner."""
    lo, mid, hi = (setup.curve[level] for level in ("lo", "mid", "hi"))
    k1 = (hi - lo) / (0.5 * mid)
    k2 = ((hi + lo) / mid - 2) / 0.125
    ratio = 1.0555
    return {"vi": f"i0=4m k1={k1:.6g} k2={k2:.6g}",
            "ring": f"imid=4m fmid={mid * ratio ** setup.band:.6g} ratio={ratio}"}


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

    # run B on transistors where it fits, else the two-run form
    tau = pllrun.R1 * corner["rscale"] * pllrun.C1 * corner["cscale"]
    cycles = STEP_AT + math.ceil(5 * tau / T_REF) + 1
    estimate = loop.last.ms_per_step * cycles * T_REF / min(T_REF / N / 50, pllrun.MAX_STEP) / 6e4
    report("b_estimate_minutes", estimate, 4)
    if estimate <= LIMIT_MINUTES:
        note("lock_error_ps: run B, every block on transistors")
        settle, settled = loop, fb
        setup_b = setup
    else:
        note(f"lock_error_ps: settling run, {', '.join(OSCILLATOR)} behavioural, fitted to this corner's "
             f"forced points of band {setup.band}")
        settle = Loop(behavioural=OSCILLATOR, params=fitted(setup, loop.vdd), tag="settle")
        setup_b = Setup(n=N, band=setup.band, code=setup.code, vtune=setup.vtune, kvco=setup.kvco)
        settled = settle.aligned(setup_b, report=note)
    run = settle.closed(setup_b, "run_b", cycles, 50, settled, step_at=STEP_AT, step=STEP, report=note)
    ref, fb_b = settle.edges(run, "v(ref)"), settle.edges(run, "v(fbclk)")
    error = measure.lock_error(ref, fb_b, 16)
    views = "schematic" if settle is loop else "schematic, oscillator and divider behavioural"
    title = f"50 ps REF step at {corner['name']} ({views})"
    measure.lock_transient_png(ref, fb_b, settle.folder / f"lock_{corner['name']}.png", title=title)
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

    if settle is not loop:
        check(loop, setup, fb, offset)
    report("total_minutes", (clock.monotonic() - started) / 60, 4)


def check(loop, setup, fb, offset):
    """Ten reference cycles on transistors from lock, with the REF step at cycle 3."""
    at = 3
    run = loop.closed(setup, "run_check", CYCLES_CHECK, 50, fb, step_at=at, step=STEP, offset=offset,
                      report=note)
    ref = loop.edges(run, "v(ref)")
    counts = count_per_fb(loop, run, ref[0] + T_REF / 2)
    report("check_count_min", counts.min())
    report("check_count_max", counts.max())
    times, errors = measure.phase_errors(ref, loop.edges(run, "v(fbclk)"))
    after = errors[at:]
    if len(after) < 4:
        raise SimulationFailed(f"{len(after)} phase errors after the step")
    time, vtune = run.data["time"], run.data["v(xpll.vtune)"]
    before = np.interp(ref[at] - T_REF / 4, time, vtune)
    report("check_error_after_step_ps", after[0] * 1e12, 4)
    report("check_error_end_ps", after[-1] * 1e12, 4)
    report("check_vtune_move_mv", (vtune[-1] - before) * 1e3, 4)
    # REF late makes FB early (negative error): the loop must slow the ring and pull the error up
    right = after[-1] > after[0] and vtune[-1] < before
    report("check_right_sign", 1 if right else 0)
    timing("check", run)


if __name__ == "__main__":
    spicerun.main(main)
