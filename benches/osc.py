"""Oscillator bench: bias, vi, ring and lvlbuf into the first divider cell, 16 bands x 7 VTUNE points."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr
from measure import MeasurementError, crossings, read_wrdata

# The band-load devices sit with drain, source and bulk on one net, so the first op matrix is
# singular until gmin stepping passes; a failed op still ends the run through its own messages.
sr.FATAL = re.compile(sr.FATAL.pattern.replace("singular matrix|", ""), sr.FATAL.flags)

BANDS = 16
POINTS = 7
LOW, HIGH = 0.25, 0.75
COUNT_PCT = 1.6
RESERVE_PCT = 3.0
SETTLE_PCT = 0.5
TARGET_GHZ = 4.0
FIRST_GHZ = 6
START = 3.5e-9
STEPS = (3e-12, 1.5e-12, 0.75e-12)
CYCLES = 6

CIRCUIT = """
.include "{ring}"
.param vtune={vmid} vb0=0 vb1=0 vb2=0 vb3=0
.option method=trap xmu=0.4 rshunt=1e9 gminsteps=0
VDD vdd 0 {vdd}
VOSC vosc 0 {vdd}
VSS vss 0 0
VT tune_src 0 {vmid}
RT tune_src vtune 1k
VEN en_src 0 {enable}
REN en_src en 50
VBEN bias_en_src 0 {vdd}
RBEN bias_en_src bias_en 50
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
XBIAS vdd vss bias_en nb pb bias
XVI vosc vss vtune nb en iring vi
XRING iring vss ring b0 b1 b2 b3 ring
XLVL vdd vss ring ck lvlbuf
XDIV vdd vss ck vss vss divck divmod div23
CDIV divck 0 0.2f
CMOD divmod 0 0.2f
"""


def band_bits(band, vdd):
    return [vdd * ((band >> bit) & 1) for bit in range(4)]


def tune_points(vdd):
    return np.linspace(LOW, HIGH, POINTS) * vdd


def sweep(vdd, band, first_ghz, step):
    """One band from VHI down to VLO, each run as long as the last measured frequency needs."""
    lines = [".control", "set noaskquit", f"set fnext = {first_ghz:.4g}"]
    for bit, level in enumerate(band_bits(band, vdd)):
        lines.append(f"alter vb{bit} dc = {level:.6g}")
    for point in reversed(range(POINTS)):
        tag = f"{band}_{point}"
        lines += [
            f"alter vt dc = {tune_points(vdd)[point]:.6g}",
            f"let tstop = {START:.4g} + {2 * CYCLES + 2}/(0.7*$fnext*1e9)",
            "let tstep = 1/(50*$fnext*1e9)",
            f"if tstep > {step:.4g}",
            f"let tstep = {step:.4g}",
            "end",
            "tran $&tstep $&tstop 0 $&tstep",
            f"meas tran ta when v(ck)={vdd / 2:.6g} rise=1 td={START:.4g}",
            f"meas tran tb when v(ck)={vdd / 2:.6g} rise={CYCLES + 1} td={START:.4g}",
            f"meas tran tc when v(ck)={vdd / 2:.6g} rise={2 * CYCLES + 1} td={START:.4g}",
            f"meas tran ia avg i(vosc) from={START:.4g} to=$&tstop",
            f"let f_{tag} = {CYCLES}/(tb-ta)/1e9",
            f"let g_{tag} = {CYCLES}/(tc-tb)/1e9",
            f"let p_{tag} = -ia*{vdd:.6g}*1e3",
            f"print f_{tag} g_{tag} p_{tag}",
            f"set fnext = $&f_{tag}",
            "destroy all",
        ]
    lines += ["echo bench_run_complete", ".endc"]
    return "\n".join(lines)


def patient(make, name, steps=STEPS):
    """Run a deck at the first step that BSIM-CMG accepts; a stalled time step is retried finer.

    Source stepping alone can fail on the band loads' shorted terminals after an earlier run in
    the same session (ff, band 8), so a failed operating point is tried once more with gmin
    stepping.
    """
    for gmin in (False, True):
        for step in steps:
            deck = make(step)
            try:
                return sr.run(deck.replace(" gminsteps=0", "") if gmin else deck, name, minutes=20)
            except sr.SimulationFailed:
                log = sr.folder() / f"{name}.log"
                text = log.read_text() if log.exists() else ""
                if not gmin and "operating point could not be simulated" in text:
                    print(f"{name}: operating point failed, run again with gmin stepping", file=sys.stderr)
                    break
                if step == steps[-1] or "Timestep too small" not in text:
                    raise
                print(f"{name}: time step stalled at {step * 1e12:g} ps, run again finer", file=sys.stderr)
    raise sr.SimulationFailed(f"{name}: no operating point with either stepping")


def frequencies(found, vdd):
    table = np.zeros((BANDS, POINTS))
    for band in range(BANDS):
        for point in range(POINTS):
            first, second = sr.need(found, f"f_{band}_{point}", f"g_{band}_{point}")
            if not 0.3 < first < 30 or abs(second / first - 1) > 0.002:
                raise sr.SimulationFailed(
                    f"band {band} at VTUNE {tune_points(vdd)[point]:.3f} V has not settled: "
                    f"{first:.4f} then {second:.4f} GHz")
            table[band, point] = (first + second) / 2
    return table


def settle_time(edges, start, final_ghz, window=CYCLES, tolerance_pct=SETTLE_PCT, hold=30e-9):
    """Time from start until the windowed frequency stays within tolerance of final; it must hold for `hold`."""
    edges = np.asarray(edges, float)
    edges = edges[edges > start]
    if edges.size < 2 * window + 2:
        raise MeasurementError("too few ring edges after EN to judge settling")
    ghz = window / (edges[window:] - edges[:-window]) / 1e9
    at = edges[window:]
    outside = np.nonzero(np.abs(ghz / final_ghz - 1) * 100 > tolerance_pct)[0]
    if outside.size == 0:
        return at[0] - start
    last = outside[-1]
    if last + 1 >= at.size or at[-1] - at[last] < hold:
        raise MeasurementError(f"the ring is not within {tolerance_pct}% of {final_ghz:.4f} GHz by the end of the run")
    return at[last + 1] - start


def settle_deck(vdd, band, stop, step):
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    for bit, level in enumerate(band_bits(band, vdd)):
        lines.append(f"alter vb{bit} dc = {level:.6g}")
    lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              "wrdata settle.txt v(ck)",
              "echo bench_run_complete", ".endc"]
    return "\n".join(lines)


def margins(table):
    """Least overlap of adjacent bands (% of the wider span) and least reach margin (%)."""
    low, mid, high = table[:, 0], table[:, POINTS // 2], table[:, -1]
    overlap = []
    reach = []
    for band in range(BANDS - 1):
        fast, slow = band, band + 1
        span = max(high[fast] - low[fast], high[slow] - low[slow])
        overlap.append((high[slow] - low[fast]) / span * 100)
        step = mid[fast] - mid[slow]
        down = (mid[fast] - low[fast]) / mid[fast] * 100 - (step / 2 / mid[fast] * 100 + COUNT_PCT + RESERVE_PCT)
        up = (high[slow] - mid[slow]) / mid[slow] * 100 - (step / 2 / mid[slow] * 100 + COUNT_PCT + RESERVE_PCT)
        reach += [down, up]
    return min(overlap), min(reach)


def gains(table, vdd, band):
    """Kvco at VMID and the least over greatest gain where the band can lock."""
    tune = tune_points(vdd)
    curve = table[band]
    centre = POINTS // 2
    kvco = (curve[centre + 1] - curve[centre - 1]) / (tune[centre + 1] - tune[centre - 1])
    mid = curve[centre]
    step = abs(mid - table[band + 1, centre]) if band + 1 < BANDS else abs(table[band - 1, centre] - mid)
    reach_ghz = step / 2 + mid * COUNT_PCT / 100
    low = np.interp(mid - reach_ghz, curve, tune)
    high = np.interp(mid + reach_ghz, curve, tune)
    slopes = np.diff(curve) / np.diff(tune)
    used = [slope for left, right, slope in zip(tune[:-1], tune[1:], slopes) if right > low and left < high]
    return kvco, min(used) / max(used), (low, high)


def plot(table, vdd, where, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tune = tune_points(vdd)
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for band in range(BANDS):
        axes.plot(tune, table[band], marker=".", color=colours[band], lw=1)
        axes.annotate(str(band), (tune[-1], table[band, -1]), fontsize=6, xytext=(3, 0), textcoords="offset points")
    axes.axhspan(3.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Tuning curves, bands 0-15, {name} (schematic, osc bench)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(where / f"tuning_{name}.png")
    plt.close(figure)


def bench():
    corner = sr.corner()
    vdd = corner["vdd"]
    where = sr.folder()
    ring = sr.ROOT / "spice" / "ring.spice"
    # each run starts from rest and EN starts the ring, since an operating point with the ring
    # nodes held apart does not always converge
    circuit = CIRCUIT.format(ring=ring, vdd=vdd, vmid=vdd / 2, enable=f"pwl(0 0 0.1n 0 0.12n {vdd})")

    # trap steps of BSIM-CMG stall now and then near VTUNE's node; such a band is run again finer
    found = {}
    first = FIRST_GHZ
    for band in range(BANDS):
        log = patient(lambda step: sr.deck(f"osc: tuning curve of band {band}", circuit + sweep(vdd, band, first, step)),
                      f"band{band:02d}")
        found.update(sr.values(log))
        first = found.get(f"f_{band}_{POINTS - 1}", first)
    table = frequencies(found, vdd)
    np.savetxt(where / "tuning.csv", table, delimiter=",", fmt="%.5f",
               header="GHz; rows band 0..15, columns VTUNE " + " ".join(f"{v:.4f}" for v in tune_points(vdd)))
    plot(table, vdd, where, corner["name"])

    mid = table[:, POINTS // 2]
    overlap, reach = margins(table)
    nearest = int(np.argmin(np.abs(mid - TARGET_GHZ)))
    kvco, ratio, _ = gains(table, vdd, nearest)
    fastest = int(np.argmin(np.abs(mid - 6.0)))
    power, = sr.need(found, f"p_{fastest}_{POINTS // 2}")

    # EN steps after 2 ns with the band nearest 4 GHz at VMID
    enable = f"pwl(0 0 2n 0 2.02n {vdd})"
    ghz = mid[nearest]
    stop = 300e-9
    settle = CIRCUIT.format(ring=ring, vdd=vdd, vmid=vdd / 2, enable=enable)
    patient(lambda step: sr.deck("osc: start-up after EN", settle + settle_deck(vdd, nearest, stop, min(step, 1e-9 / ghz / 50))),
            "settle")
    data = read_wrdata(where / "settle.txt", ["ck"])
    edges = crossings(data["time"], data["ck"], vdd / 2, least=2 * CYCLES + 2)
    settle_ns = settle_time(edges, 2e-9, ghz) * 1e9

    sr.report("fmin_ghz", table[-1, 0])
    sr.report("fmax_ghz", table[0, -1])
    sr.report("overlap_pct", overlap)
    for band in range(BANDS):
        sr.report(f"f_mid_b{band}", mid[band])
    sr.report("reach_margin_pct", reach)
    sr.report("kvco_band", nearest)
    sr.report("kvco_ghz_per_v", kvco)
    sr.report("gain_ratio", ratio)
    sr.report("settle_ns", settle_ns)
    sr.report("ring_vi_mw_6ghz", power)


if __name__ == "__main__":
    sr.main(bench)
