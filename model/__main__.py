"""python -m model TABLE.json [--png FILE]: the model's figures at one corner, as name = value lines."""

import argparse
import math
import sys

import numpy as np

from . import control, drift, lockloss, loop, noise, params

# locked cycles of the plant for its random phase error
LOCKED_CYCLES = 8192


def figure(name, value, digits=6):
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description=__doc__.split(":")[1].strip())
    parser.add_argument("table", help="block table of one corner (JSON)")
    parser.add_argument("--png", help="write the phase noise by source here")
    parser.add_argument("--step", action="store_true",
                        help="only the response to a 50 ps REF step at N 16, started in lock")
    parser.add_argument("--band", type=int, help="band of the step response (default: the search's)")
    parser.add_argument("--code", type=int, help="pump code of the step response (default: the trim's)")
    args = parser.parse_args(argv)

    try:
        table = params.load(args.table)
    except ValueError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    print(f"model: block table of corner {table.corner}, {args.table}")

    # Each part prints what it can. A part that cannot give its figure leaves it out, so that
    # its row fails as unmeasured, and the run ends with exit code 1.
    failed = []
    for part in (step,) if args.step else (bandwidth, temperature_drift, jitter, lock_time, false_lol):
        try:
            part(table, args)
        except (ValueError, loop.CalibrationFailed) as error:
            print(f"model failed: {part.__name__}: {error}", file=sys.stderr)
            failed.append(part.__name__)
    return 1 if failed else 0


def step(table, args):
    errors = loop.step_response(table, band=args.band, code=args.code)
    result = loop.step_figures(errors, loop.STEP_AT, table.t_ref)
    figure("step_overshoot_pct", result.overshoot_pct, 4)
    figure("step_settling_ns", result.settling_s * 1e9, 4)


def bandwidth(table, args):
    result = loop.sweep(table)
    figure("bw_min_mhz", result.bw_min_hz / 1e6, 5)
    figure("bw_max_mhz", result.bw_max_hz / 1e6, 5)
    figure("peaking_db", result.peaking_db, 4)
    codes = [row.code for row in result.rows]
    bands = sorted({row.band for row in result.rows})
    print(f"model: over N {control.N_MIN} to {control.N_MAX} the logic can pick bands {bands[0]} to {bands[-1]} "
          f"and codes {min(codes)} to {max(codes)}; {len(result.rows)} cases")
    for name, row in (("least bandwidth", result.slowest), ("largest bandwidth", result.fastest),
                      ("largest peaking", result.peakiest)):
        print(f"model: {name} at N {row.n}, band {row.band}, code {row.code}, VTUNE {row.vtune_v:.4f} V, "
              f"Icp {row.spread:.2f} of nominal ({row.icp_a * 1e6:.2f} uA), Kvco {row.kvco_hz_v / 1e9:.3f} GHz/V: "
              f"{row.bandwidth_hz / 1e6:.3f} MHz, {row.peaking_db:.3f} dB")


def temperature_drift(table, args):
    result = drift.tolerance(table)
    print(f"model: drift after calibration at {table.temp_c:g} C, the ring's frequency at a fixed band and VTUNE "
          f"taken as (T/T_cal)^g, T absolute, g {drift.EXPONENT_VLO:g} at VLO to {drift.EXPONENT_VHI:g} at VHI; "
          "VCTRL must stay within VLO..VHI")
    for name, item, kelvin, edge, sign in (("warm-up", result.least_warm, result.least_warm.warm_k, "VLO", 1),
                                           ("cool-down", result.least_cool, result.least_cool.cool_k, "VHI", -1)):
        print(f"model: least {name} at N {item.n}, band {item.band}, code {item.code}, locked at VTUNE "
              f"{item.vtune_v:.4f} V: {kelvin:.1f} K to {edge} ({table.temp_c + sign * kelvin:.0f} C)")
    figure("drift_warm_k", result.least_warm.warm_k, 4)
    figure("drift_cool_k", result.least_cool.cool_k, 4)


def jitter(table, args):
    budget = noise.budget(table)
    print(f"model: phase noise at {budget.f0_hz / 1e9:.1f} GHz in band {budget.band}, code {budget.code}, "
          f"VTUNE {budget.vtune_v:.4f} V, Kvco {budget.kvco_hz_v / 1e9:.3f} GHz/V (random jitter, estimate)")
    for name in noise.SOURCES:
        print(f"model: jitter from {name} {budget.jitter_s[name] * 1e12:.3f} ps rms")
    figure("jitter_rms_ps", budget.total_jitter_s * 1e12, 4)
    if args.png:
        noise.plot(budget, args.png)

    error = noise.pfd_error(table)
    locked = loop.locked_errors(table, cycles=LOCKED_CYCLES)
    print(f"model: random phase error at the PFD {error.total_sigma_s * 1e12:.3f} ps rms from the budget through "
          f"the error transfer, {np.std(locked) * 1e12:.3f} ps on the plant over {LOCKED_CYCLES} locked cycles "
          f"(mean {np.mean(locked) * 1e12:.2f} ps; estimate)")


def lock_time(table, args):
    results = loop.lock_time(table)
    for n, result in results.items():
        state = f"locks after {result.lock_cycles * table.t_ref * 1e6:.3f} us" if result.locked else "does not lock"
        print(f"model: N {n} {state}")
    missing = [n for n, result in results.items() if not result.locked]
    if missing:
        horizon = loop.LOCK_LIMIT_CYCLES * table.t_ref
        print(f"model: no lock within {horizon * 1e6:.1f} us at N {', '.join(map(str, missing))}: lock_time_us is that "
              "horizon, a lower bound")
        figure("lock_time_us", horizon * 1e6, 5)
        return
    worst = max(results.values(), key=lambda result: result.lock_cycles)
    steps = ", ".join(f"{name} {cycles}" for name, cycles in worst.steps())
    print(f"model: lock time at N {worst.n} in reference cycles: {steps}; {worst.lock_cycles} in all")
    figure("lock_time_us", worst.lock_cycles * table.t_ref * 1e6, 5)


def false_lol(table, args):
    check = lockloss.false_losses(table)
    print(f"model: false loss of lock at window word {check.word} ({check.lo_s * 1e12:.3f} to {check.hi_s * 1e12:.3f} ps), "
          f"static error {lockloss.MARGIN_S * 1e12:g} ps inside the edge on its side, the budget's random error "
          f"{check.budget_sigma_s * 1e12:.3f} ps rms (estimate), {lockloss.CYCLES} locked cycles a run")
    for run in check.runs:
        print(f"model: false loss of lock, {run.side} side, seed {run.seed}: static error {run.static_s * 1e12:.3f} ps, "
              f"random {run.sigma_s * 1e12:.3f} ps rms, {run.misses} misses, at most {run.longest} in a row, "
              f"{run.events} LOL events")
    figure("false_lol_events", check.events)


if __name__ == "__main__":
    sys.exit(main())
