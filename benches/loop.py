#!/usr/bin/env python3
"""Loop bench at 4.0 GHz (N = 16): presets, the loop's own table, the open-loop runs on the whole
deck, the settling run against the model, then the locked run on transistors."""

import json
import math
import time as clock

import numpy as np

import spicerun
from spicerun import SimulationFailed, report

import blocks
import osc
import pllrun
from pllrun import C1, F_REF, ICP_TOLERANCE, R1, T_REF, Corner, Setup

import measure
from measure import MeasurementError
from model import loop as model_loop
from model import params

N = 16
CLOSE_AFTER = 8e-9

# The settling run closes on the first FB edge after one reference cycle: with the PFD in reset
# before closing, the filter's leakage pulls VTUNE down and FB behind its own edges, so the
# shorter the wait, the nearer the run starts to the lock it settles to.
SETTLING_CLOSE = T_REF

# settling run: REF 50 ps late at cycle 4, then 5 R1 C1 and the 16 judged cycles
STEP_AT = 4
STEP = 50e-12
SETTLED_CYCLES = 16

# locked run: one cycle from closing, ten judged, then REF 20 ps late and two cycles after it; the
# correction is read one cycle on, since the last REF edge has no FB edge after it
JUDGED = 10
GROUP = 4
SMALL_STEP = 20e-12
AFTER_STEP = 2
STEPS = 200

# open-loop runs at most: the first misses by the forced deck's offset from the whole deck (2700
# to 3900 ppm), the second by the quadratic's curvature (hundreds of ppm), and the secant of the
# last two then comes within the tolerance in one or two more. The first two are never kept, so
# they stop at RSTN's release and skip the last quarter of the run to FB's edge.
OPEN_TRIES = 5
OPEN_SHORT = 2

# beyond this drift over the judged cycles the locked run is not settled
DRIFT_LIMIT = 1e-12


def note(text):
    print(text, flush=True)


def loop_fields(corner, setup, curve, filter_values, pump, reset, static_error):
    """A loop table: the block table's fields that the model's noise-free step response reads, with
    the chosen band's curve, a list of (VTUNE, Hz), as its only row."""
    levels, up, down, mean = pump
    name = corner.corner["name"]
    return {
        "corner": name,
        "generator": f"benches/loop.py through signoff sim signoff/pll.toml loop --corner {name} at {blocks.revision()}",
        "vdd_v": corner.vdd, "temp_c": corner.corner["temp"], "f_ref_hz": F_REF,
        "vtune_v": [float(vtune) for vtune, _ in curve],
        "bands": [setup.band],
        "band_hz": [[float(hz) for _, hz in curve]],
        "iu_a": mean,
        "pump_levels_v": list(levels),
        "iu_up_a": list(up),
        "iu_dn_a": list(down),
        **filter_values,
        "pfd_reset_s": reset,
        "static_error_s": static_error,
    }


def loop_table(corner, setup):
    """The loop table at this corner, in this run folder. The chosen band's curve comes from the
    blocks bench's walk of that band alone, as the block table has it: the presets' forced runs
    ran up to 3.3% faster and moved the model's settling time by 3.5% (tt). The filter comes from
    its .ac drives, the pump from its DC currents, and the PFD's reset overlap and static error
    from five cycles of the PFD, pump and window at the loop's code and word."""
    tune = osc.tune_points(corner.vdd)
    band_hz = blocks.band_walk(corner.vdd, setup.band, setup.frequency)
    curve = [(tune[point], hz) for point, hz in zip(blocks.TUNE_POINTS, band_hz)]
    pump = blocks.pump_units(corner.corner["process"], corner.vdd)
    reset, static_error = blocks.reset_and_static_error(corner.vdd, setup.code, corner.word)
    fields = loop_fields(corner, setup, curve, blocks.filter_values(), pump, reset, static_error)
    path = corner.folder / f"loop_{fields['corner']}.json"
    path.write_text(json.dumps(fields, indent=1) + "\n")
    try:
        return params.load(path)
    except ValueError as error:
        raise MeasurementError(f"the loop table: {error}") from None


def step_figures(errors, name):
    try:
        return model_loop.step_figures(errors, STEP_AT, T_REF)
    except ValueError as error:
        raise MeasurementError(f"{name}: {error}") from None


def against_model(table, setup, errors):
    """The model's response to the same 50 ps step, started in lock in the settling run's band
    and code, against the settling run's: overshoot and settling time, each measured alike on
    both series."""
    try:
        model = model_loop.step_response(table, n=N, band=setup.band, code=setup.code, cycles=len(errors),
                                         step_s=STEP, step_at=STEP_AT)
    except (ValueError, RuntimeError) as error:
        raise SimulationFailed(f"the model's step response: {error}") from None
    found = step_figures(errors, "settling run")
    expected = step_figures(model, "model")
    note(f"model against the settling run: overshoot {expected.overshoot_pct:.2f}% against "
         f"{found.overshoot_pct:.2f}%, settling {expected.settling_s * 1e9:.1f} ns against "
         f"{found.settling_s * 1e9:.1f} ns (within {model_loop.SETTLE_BAND:.0%} of the step)")
    report("transistor_overshoot_pct", found.overshoot_pct, 4)
    report("model_overshoot_pct", expected.overshoot_pct, 4)
    report("transistor_settling_ns", found.settling_s * 1e9, 4)
    report("model_settling_ns", expected.settling_s * 1e9, 4)
    try:
        overshoot = model_loop.difference_pct(expected.overshoot_pct, found.overshoot_pct)
        settling = model_loop.difference_pct(expected.settling_s, found.settling_s)
    except ValueError as error:
        raise MeasurementError(f"model comparison: {error}") from None
    report("overshoot_diff_pct", overshoot, 4)
    report("settling_diff_pct", settling, 4)


def bandwidth_against_model(table, setup, errors):
    """The settling run's own -3 dB bandwidth and peaking of FB phase on REF phase, from its step
    response, beside the model's sampled loop at the settling run's N, code, gain and VTUNE."""
    try:
        found = measure.step_response_figures(errors, STEP_AT, T_REF)
    except MeasurementError as error:
        raise MeasurementError(f"settling run: {error}") from None
    try:
        bandwidth, peaking = model_loop.response_at(table, N, setup.code, setup.kvco, setup.vtune_fit)
    except ValueError as error:
        raise SimulationFailed(f"the model's response: {error}") from None
    bandwidth, peaking = float(bandwidth), float(peaking)
    note(f"model against the settling run: bandwidth {bandwidth / 1e6:.3f} MHz against "
         f"{found.bandwidth_hz / 1e6:.3f} MHz, peaking {peaking:.3f} dB against {found.peaking_db:.3f} dB")
    report("transistor_bw_mhz", found.bandwidth_hz / 1e6, 4)
    report("transistor_peaking_db", found.peaking_db, 4)
    report("model_bw_mhz", bandwidth / 1e6, 4)
    report("model_peaking_db", peaking, 4)
    try:
        report("bw_diff_pct", model_loop.difference_pct(bandwidth, found.bandwidth_hz), 4)
    except ValueError as error:
        raise MeasurementError(f"bandwidth comparison: {error}") from None


def main():
    started = clock.monotonic()
    # The whole decks hold the window replica, running at the window's word from the start: the
    # logic's recount runs it while locked, and the locked run repeats its open-loop run's deck up
    # to RSTN's release.
    corner = Corner("loop", precise=True, replica=True)
    name = corner.corner["name"]
    setup = Setup(n=N, vtune=corner.vdd / 2)

    # band, tuning curve and pump code as the logic would set them
    corner.presets(setup, steps=STEPS, report=note)
    report("band", setup.band)
    report("code", setup.code)
    report("vtune_fit_v", setup.vtune_fit)
    report("kvco_ghz_per_v", setup.kvco / 1e9)
    report("div_count", setup.count)
    report("div_delay_ps", setup.delay * 1e12)
    report("presets_minutes", corner.minutes, 4)

    # the model's table of this loop alone
    before = clock.monotonic()
    table = loop_table(corner, setup)
    report("table_minutes", (clock.monotonic() - before) / 60, 4)

    # open loop on the whole deck: VTUNE for N f_ref at closing, and FB's edge as the divider
    # drives the PFD, which the settling run's fitted oscillator takes
    before = corner.minutes
    closing = corner.open_loop(setup, CLOSE_AFTER, STEPS, report=note, tries=OPEN_TRIES, short=OPEN_SHORT)
    report("open_loop_minutes", corner.minutes - before, 4)
    report("fb_rise_ps", 0.6 * corner.vdd / setup.fb_slew * 1e12, 4)

    # The settling run's oscillator takes the whole deck's own gain at closing: the quadratic
    # through VLO, VMID and VHI read it 11% low at tt, where the ring bends between those levels,
    # and the model then settled 20% faster than the settling run (single-bench loop run, tt).
    gain = setup.whole_gain()
    if gain is None:
        raise SimulationFailed("no two open-loop runs of one way, far enough apart, to take the ring's gain from")
    note(f"whole deck's gain at closing {gain / 1e9:.4f} GHz/V against the fit's {setup.kvco / 1e9:.4f} GHz/V")
    setup.refit(gain)
    report("kvco_whole_ghz_per_v", gain / 1e9)

    # settling run, fitted oscillator, for 5 R1 C1 after the step as drawn or as measured if longer
    rc = max(R1 * C1 * corner.corner["rscale"] * corner.corner["cscale"], table.r1_ohm * table.c1_f)
    cycles = STEP_AT + math.ceil(5 * rc / T_REF) + 1
    run, ref, fb = corner.settling(setup, SETTLING_CLOSE, cycles, STEP_AT, STEP, report=note)
    after_step = ref[STEP_AT] if len(ref) > STEP_AT else math.inf
    if ref[-1] - after_step < 5 * rc:
        raise SimulationFailed(f"the settling run ends {(ref[-1] - after_step) * 1e9:.0f} ns after the step, "
                               f"less than 5 R1 C1 ({5 * rc * 1e9:.0f} ns)")
    error = measure.lock_error(ref, fb, SETTLED_CYCLES)
    times, errors = measure.phase_errors(ref, fb)
    setup.static_error = float(np.mean(errors[-SETTLED_CYCLES:]))
    title = f"Settling run, 50 ps REF step, {name} (schematic, fitted oscillator)"
    measure.lock_transient_png(ref, fb, corner.folder / f"settling_{name}.png", title=title)
    note(f"settling run: lock error {error * 1e12:.3f} ps, static error {setup.static_error * 1e12:.3f} ps "
         f"over the last {SETTLED_CYCLES} cycles, {(ref[-1] - after_step) * 1e9:.0f} ns after the step")
    report("lock_error_ps", abs(error) * 1e12, 4)
    report("settling_static_error_ps", setup.static_error * 1e12, 4)
    report("settling_minutes", run.minutes, 4)

    # the model after the same step, from the REF edge that closed the loop on; the last REF edge
    # drops out where FB leads it
    if len(errors) < cycles or times[0] != ref[0]:
        raise SimulationFailed(f"the settling run's phase errors do not start at its first REF edge "
                               f"or miss more than its last ({len(errors)} of {cycles + 1})")
    against_model(table, setup, errors)
    bandwidth_against_model(table, setup, errors)

    # locked run, whole deck: closing in lock at the kept open-loop run
    share = corner.pump_at_closing(setup, min(closing, CLOSE_AFTER), report=note)
    if share is not None:
        report("icp_closing_pct", share, 5)
        report("icp_closing_error_pct", abs(share - 100), 4)
    if share is None or abs(share - 100) > 100 * ICP_TOLERANCE:
        # a locked run on a pump still starting measures the start-up, not the loop, so it is
        # not run: its rows stay unmeasured, and the settling run's figures above still hold
        # because its judged cycles come over 5 R1 C1 after closing
        state = "still moving" if share is None else f"{share:.2f}% of its settled value"
        note(f"Icp at closing is {state}: the locked run is not made, so drift, ratio, spur, "
             "deterministic jitter, count and correction are not measured")
        report("total_minutes", (clock.monotonic() - started) / 60, 4)
        return

    cycles = 1 + JUDGED + 1 + AFTER_STEP
    step_at = 1 + JUDGED + 1
    run = corner.closed("locked", setup, closing, cycles, STEPS, steps_at=[(step_at, SMALL_STEP)], report=note)
    ref = corner.edges(run, "v(ref)")
    fb = corner.edges(run, "v(fbclk)")
    out = corner.edges(run, "v(ckout)")
    if len(ref) != cycles + 1:
        raise SimulationFailed(f"{len(ref)} REF edges in the locked run, {cycles + 1} placed")

    report("closing_ppm", pllrun.closing_ppm(corner, run, setup), 4)
    report("replica_ghz", pllrun.replica_ghz(corner, run), 5)

    judged = ref[1:2 + JUDGED]
    inside = out[out <= judged[-1] + 1e-12]
    drift = measure.drift(judged, fb, JUDGED, GROUP)
    first_error = measure.phase_errors(judged, fb)[1][0]
    note(f"locked run: first judged phase error {first_error * 1e12:.3f} ps against the settling run's static "
         f"{setup.static_error * 1e12:.3f} ps; drift {drift * 1e12:+.3f} ps over {JUDGED} cycles")
    report("drift_ps", abs(drift) * 1e12, 4)
    report("locked_phase_error_ps", 1e12 * measure.lock_error(judged, fb, JUDGED), 4)

    # the count, and VTUNE's move after REF's last step
    closed = fb[fb >= ref[0] - T_REF / 4]
    found = measure.counts(closed, out)
    worst = int(found[np.argmax(np.abs(found - N))])
    report("fb_count", worst)
    time, vtune = run.data["time"], run.data["v(xpll.vtune)"]
    ahead = (time >= ref[step_at - 1]) & (time < ref[step_at])
    behind = (time >= ref[step_at]) & (time < ref[step_at + 1])
    moved = float(np.mean(vtune[behind]) - np.mean(vtune[ahead]))
    report("step_vtune_mv", moved * 1e3, 4)

    # A drifting run is not in lock: its drift would read as jitter, spur, a ratio off N and a
    # correction of the wrong sign, so those are withheld and their rows fail as not measured.
    if abs(drift) > DRIFT_LIMIT:
        note(f"locked run drifts {drift * 1e12:+.2f} ps over {JUDGED} cycles, more than "
             f"{DRIFT_LIMIT * 1e12:.0f} ps: ratio, spur, deterministic jitter and the step correction "
             "are not measured")
    else:
        report("ratio", measure.ratio(judged, out, JUDGED), 8)
        report("spur_dbc", measure.reference_spur(inside, F_REF, JUDGED).dbc, 4)
        report("dj_pp_ps", 1e12 * measure.deterministic_jitter(inside, F_REF, JUDGED), 4)
        correction = measure.correction(ref, fb, ref[step_at], AFTER_STEP - 1)
        report("step_correction_ps", correction * 1e12, 4)
    report("locked_ms_per_step", run.ms_per_step, 4)
    report("locked_minutes", run.minutes, 4)
    report("simulated_minutes", corner.minutes, 4)
    report("total_minutes", (clock.monotonic() - started) / 60, 4)

if __name__ == "__main__":
    spicerun.main(main)
