"""Divider bench: the ratio at every N at the test rate, the highest rate that divides right, power."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import (SimulationFailed, corner, deck, folder, main, report, run)  # noqa: E402

F_TEST = 12e9
GRID = (4e9, 6e9, 8e9, 10e9, 12e9, 14e9, 16e9)
# No row judges fmax, the slow-rate check or the power, so CI runs the test rate alone. make
# crossings sets DIV_FMAX=grid for the grid, and both sweeps set DIV_SLOW_AND_POWER=1 for the
# other two.
FMAX_GRID = os.environ.get("DIV_FMAX") == "grid"
SLOW_AND_POWER = os.environ.get("DIV_SLOW_AND_POWER") == "1"
RATIOS = range(12, 25)
FAST_RATIOS = (12, 16, 24)
LOW_RATE = 2.5e9
POWER_RATE, POWER_RATIO = 6e9, 24
STEPS = 50
# ngspice stalled ("timestep too small") on the clock node with 4 ps steps at 2.5 GHz, ff
MAX_STEP = 2e-12
SKIP, PERIODS = 2, 4


def text(rate, ratio, vdd):
    period = 1 / rate
    step = min(period / STEPS, MAX_STEP)
    cycles = (SKIP + PERIODS + 2) * ratio + 10
    words = "\n".join(f"VN{bit} N{bit} 0 {vdd * ((ratio >> bit) & 1)}" for bit in range(5))
    return f"""
* supply ramp from 0 V and uic: the dynamic nodes have no operating point at full supply,
* and gmin stepping failed at ss, 0.665 V, -40 C
VDD VDD 0 pwl(0 0 100p {vdd})
VSS VSS 0 0
VCK ckdrive 0 pulse(0 {vdd} 200p 20p 20p {period / 2 - 20e-12} {period})
RCK ckdrive CKIN 50
{words}
XDIV VDD VSS CKIN N0 N1 N2 N3 N4 OUT div

* PFD FB input as the load
NPL fbb OUT VDD VDD pmos_lvt l=20n nfin=2
NNL fbb OUT VSS VSS nmos_lvt l=20n nfin=2
CL1 OUT VSS {{cw}}
CL2 fbb VSS {{cw}}

.option method=trap
.tran {step} {200e-12 + cycles * period} 0 {step} uic
.control
run
set wr_singlescale
wrdata divwave.txt v(CKIN) v(OUT) i(VDD) i(VCK)
echo bench_run_complete
.endc
"""


def crossings(time, wave, level):
    """Times at which a wave rises through a level, interpolated between points."""
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def counts(clock_edges, output_edges):
    """Input cycles in each output period: clock edges from one output edge up to the next."""
    slots = np.searchsorted(clock_edges, output_edges)
    return np.diff(slots)


def simulate(rate, ratio):
    """One run at one input rate and one N: the waveforms in columns."""
    where = folder() / f"f{rate / 1e9:g}_n{ratio}"
    where.mkdir(parents=True, exist_ok=True)
    vdd = corner()["vdd"]
    run(deck(f"divider at {rate / 1e9:g} GHz, N = {ratio}", text(rate, ratio, vdd), includes=["spice/div.spice"]),
        "div", where=where, minutes=20)
    return load(where / "divwave.txt")


def load(path, columns=5):
    """A wrdata file of time and four vectors, or SimulationFailed."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"no readable waveform in {path}: {error}") from None
    if data.shape[1] != columns or len(data) < STEPS * 10 or not np.all(np.isfinite(data)):
        raise SimulationFailed(f"short or garbled waveform in {path}")
    return data


def divides(rate, ratio):
    """True when every output period after start-up holds exactly N input cycles."""
    vdd = corner()["vdd"]
    data = simulate(rate, ratio)
    clock = crossings(data[:, 0], data[:, 1], vdd / 2)
    output = crossings(data[:, 0], data[:, 2], vdd / 2)
    periods = counts(clock, output)[SKIP:]
    good = len(periods) >= PERIODS and bool(np.all(periods == ratio))
    print(f"# {rate / 1e9:g} GHz N = {ratio}: periods {periods.tolist()}", file=sys.stderr, flush=True)
    return good


def power(rate, ratio):
    """Divider supply power and clock-input charge per cycle, over whole output periods."""
    vdd = corner()["vdd"]
    data = simulate(rate, ratio)
    time = data[:, 0]
    output = crossings(time, data[:, 2], vdd / 2)
    if len(output) < SKIP + PERIODS + 1:
        raise SimulationFailed(f"only {len(output)} output edges at {rate / 1e9:g} GHz, N = {ratio}")
    start, stop = output[SKIP], output[SKIP + PERIODS]
    span = (time >= start) & (time <= stop)
    supply = -np.trapezoid(data[span, 3], time[span]) / (stop - start)
    drawn = np.clip(-data[span, 4], 0, None)
    charge = np.trapezoid(drawn, time[span]) / (PERIODS * ratio)
    return supply * vdd, charge / vdd


def bench():
    errors = [ratio for ratio in RATIOS if not divides(F_TEST, ratio)]
    print(f"# N that divide wrongly at {F_TEST / 1e9:g} GHz: {errors}", file=sys.stderr)

    # fmax: up the grid from the test rate with three N, or down it with every N
    fmax = 0.0
    if FMAX_GRID and not errors:
        fmax = F_TEST
        for rate in (rate for rate in GRID if rate > F_TEST):
            if not all(divides(rate, ratio) for ratio in FAST_RATIOS):
                break
            fmax = rate
    elif FMAX_GRID:
        for rate in sorted((rate for rate in GRID if rate < F_TEST), reverse=True):
            if all(divides(rate, ratio) for ratio in RATIOS):
                fmax = rate
                break
    if FMAX_GRID and fmax == 0.0:
        print(f"# no rate of the grid divides right; fmax is below {GRID[0] / 1e9:g} GHz", file=sys.stderr)

    report("f_test_ghz", F_TEST / 1e9)
    report("ratio_errors", len(errors))
    if FMAX_GRID:
        report("fmax_ghz", fmax / 1e9)
    if not SLOW_AND_POWER:
        return

    # slowest ring rate: the dynamic nodes hold longest here
    low_errors = sum(not divides(LOW_RATE, ratio) for ratio in FAST_RATIOS)
    watts, farads = power(POWER_RATE, POWER_RATIO)
    report("low_rate_ghz", LOW_RATE / 1e9)
    report("low_rate_errors", low_errors)
    report("div_mw", watts * 1e3)
    report("ckin_ff", farads * 1e15)


if __name__ == "__main__":
    main(bench)
