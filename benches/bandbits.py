"""Band-bit sensitivity: ring frequency against the level of a high band bit, in the band nearest 4 GHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc
import spicerun as sr
from measure import MeasurementError

MOVE = 0.02
WINDOW = 8
SETTLE_NS = 4.0
HOLD_NS = 1.0
EDGE = 0.3e-9
STEP = 3e-12
DRIFT_MHZ = 5.0


def at_vmid(vdd, band):
    """One band at VMID from rest, as the band search counts it."""
    states = [(band, osc.POINTS // 2)]
    (ghz, _), = osc.run_states(vdd, states, [3.0], f"search_b{band:02d}")
    return ghz


def nearest_band(vdd, target):
    """The band the logic's search picks for the target, counting only the bands it visits."""
    seen = {}

    def at_mid(band):
        if band not in seen:
            seen[band] = at_vmid(vdd, band)
        return seen[band]

    return osc.searched_band(at_mid, target), seen


def sensitivity(ghz_low, ghz_high, move):
    """MHz per volt from the frequencies (GHz) at the low and the high level and the move (V) between them."""
    if not move > 0:
        raise MeasurementError("the level move must be positive")
    if not (np.isfinite(ghz_low) and np.isfinite(ghz_high) and ghz_low > 0 and ghz_high > 0):
        raise MeasurementError("a window gave no frequency")
    return (ghz_high - ghz_low) * 1e3 / move


def detrended(times, ghz):
    """Frequencies less the straight-line drift between the first and the last window, which must
    both be taken at the nominal level."""
    times = np.asarray(times, float)
    ghz = np.asarray(ghz, float)
    if times.size < 3 or not np.all(np.isfinite(ghz)) or not np.all(np.diff(times) > 0):
        raise MeasurementError("the windows need increasing times and a frequency each")
    rate = (ghz[-1] - ghz[0]) / (times[-1] - times[0])
    return ghz - rate * (times - times[0])


def deck(vdd, band, high_bits, step=STEP):
    """Nominal, then each high bit's driver supply at -MOVE and +MOVE, then nominal again."""
    ns = 1e-9
    states = [("nominal", None, 0.0)]
    for bit in high_bits:
        states += [(f"b{bit}_low", bit, -MOVE), (f"b{bit}_high", bit, MOVE)]
    states.append(("nominal_end", None, 0.0))
    period = 1 / (osc.TARGET_GHZ * 1e9 * 0.8)
    starts, now = [], 0.0
    for index, _ in enumerate(states):
        starts.append(now)
        now += (SETTLE_NS if index == 0 else HOLD_NS) * ns + (WINDOW + 2) * period
    stop = now

    lines = []
    for bit in range(4):
        level = vdd * ((band >> bit) & 1)
        supplies = [vdd + (shift if which == bit else 0.0) for _, which, shift in states]
        lines += [f"VBI{bit} bi{bit} 0 {level:.6g}",
                  f"VBS{bit} bs{bit} 0 {osc.pwl(starts, supplies, edge=EDGE)}",
                  f"XB{bit} bs{bit} vss bi{bit} b{bit} logic_out"]
    body = osc.circuit(vdd, vdd / 2, "\n".join(lines))

    control = [".control", "set noaskquit", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
    for index, (name, _, _) in enumerate(states):
        at = starts[index] + (SETTLE_NS if index == 0 else HOLD_NS) * ns
        control += [
            f"meas tran ta{index} when v(ck)={vdd / 2:.6g} rise=1 td={at:.6g}",
            f"meas tran tb{index} when v(ck)={vdd / 2:.6g} rise={WINDOW + 1} td={at:.6g}",
            f"let f_{name} = {WINDOW}/(tb{index}-ta{index})/1e9",
            f"print f_{name}",
        ]
    control += ["echo bench_run_complete", ".endc"]
    middles = [start + (SETTLE_NS if index == 0 else HOLD_NS) * ns + WINDOW / 2 * period
               for index, start in enumerate(starts)]
    return body + "\n".join(control), [name for name, _, _ in states], middles


def bench():
    started = osc.cpu_minutes()
    vdd = sr.corner()["vdd"]
    band, seen = nearest_band(vdd, osc.TARGET_GHZ)
    high_bits = [bit for bit in range(4) if (band >> bit) & 1]
    if not high_bits:
        raise MeasurementError(f"band {band} has no high bit to move")
    print(f"band nearest {osc.TARGET_GHZ} GHz: {band} ({seen[band]:.4f} GHz at VMID), high bits {high_bits}")

    # a run whose step stalls near VTUNE's node is made again at a finer step, then with gear
    for attempt, step in enumerate((STEP, STEP / 2, STEP / 2)):
        text, names, middles = deck(vdd, band, high_bits, step)
        if attempt == 2:
            text = text.replace("method=trap", "method=gear")
        try:
            found = sr.values(sr.run(sr.deck("bandbits: band bit level against frequency", text), "bits"))
            break
        except sr.SimulationFailed:
            log = sr.folder() / "bits.log"
            if attempt == 2 or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            print("bits: time step stalled, run again", file=sys.stderr)
    raw = sr.need(found, *[f"f_{name}" for name in names])
    drift = abs(raw[-1] - raw[0]) * 1e3
    if drift > DRIFT_MHZ:
        raise MeasurementError(f"the ring moved {drift:.2f} MHz between the first and last nominal windows")
    # the ring still creeps by a few hundredths of a percent over the run, as large as the
    # effect measured, so a straight line through the two nominal windows is taken out first
    ghz = dict(zip(names, detrended(middles, raw)))
    worst = 0.0
    for bit in high_bits:
        value = sensitivity(ghz[f"b{bit}_low"], ghz[f"b{bit}_high"], 2 * MOVE)
        print(f"B{bit}: {ghz[f'b{bit}_low']:.6f} GHz at -{MOVE * 1e3:g} mV, "
              f"{ghz[f'b{bit}_high']:.6f} GHz at +{MOVE * 1e3:g} mV, {value:+.1f} MHz/V")
        worst = max(worst, abs(value))

    sr.report("band", band)
    sr.report("f_ghz", ghz["nominal"])
    sr.report("drift_mhz", drift)
    sr.report("sensitivity_mhz_per_v", worst)
    sr.report("cpu_minutes", osc.cpu_minutes() - started)


if __name__ == "__main__":
    sr.main(bench)
