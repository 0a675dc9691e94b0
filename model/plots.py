"""python -m model.plots DIR [TABLE ...]: the model's plots for the documents, from block tables."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import control, noise, params  # noqa: E402
from .plant import Plant  # noqa: E402

TABLES = ("model/tables/tt.json", "model/tables/ss.json")
N = 16
SEED = 1
DPI = 90

# cycles shown after LOCK, and the limit of a bring-up that does not lock
AFTER_LOCK = 40
LIMIT = 3000


def table_run(table):
    """The run that made a table, as its generator field names it."""
    found = re.search(r"--corner (\S+) at (?:commit )?([0-9a-f]{7,40})", table.generator)
    if not found:
        raise ValueError(f"block table of corner {table.corner}: its generator names no corner and commit")
    return f"blocks bench at {found.group(1)}, commit {found.group(2)}"


@dataclass
class Trace:
    n: int
    time_s: np.ndarray  # start of each cycle
    ring_hz: np.ndarray
    vtune_v: np.ndarray
    error_s: np.ndarray  # latched at the cycle's end
    marks: dict
    lock_s: float
    wtrim: int


def bring_up_trace(table, n=N, seed=SEED):
    """The logic's copy around the plant from reset release, noise on, as bring_up runs it,
    with the ring's frequency, VTUNE and the PFD's phase error each cycle."""
    plant = Plant(table, seed=seed)
    logic = control.Logic(n, len(table.replica_hz) > 0)
    ring, vtune, error = [], [], []
    lock_cycle = None
    for cycle in range(1, LIMIT + 1):
        ctl = logic.ctl
        level = table.level(ctl.sel) if ctl.cal else float(plant.state[2])
        out = plant.cycle(ctl)
        logic.clock(out)
        running = ctl.en_bias and ctl.en_ring
        ring.append(table.frequency(ctl.band, level) if running else np.nan)
        vtune.append(level)
        error.append(np.nan if out.error is None or not logic.closed else out.error)
        if logic.cal_fail:
            raise ValueError(f"calibration fails at N {n}")
        if logic.lock and lock_cycle is None:
            lock_cycle = cycle
        if lock_cycle is not None and cycle >= lock_cycle + AFTER_LOCK:
            break
    if lock_cycle is None:
        raise ValueError(f"N {n} does not lock within {LIMIT} cycles")

    # cycle k of the logic starts RESET_SYNC + k - 1 cycles after reset release
    period = table.t_ref
    time = (control.RESET_SYNC + np.arange(len(ring))) * period
    marks = {step: (control.RESET_SYNC + cycle - 1) * period for step, cycle in logic.marks.items()}
    return Trace(n, time, np.array(ring), np.array(vtune), np.array(error), marks,
                 (control.RESET_SYNC + lock_cycle) * period, logic.ctl.wtrim)


# sequence steps as the marks of the logic's copy begin them
STEPS = (("bias", "bias wait"), ("band", "band search"), ("trim", "pump trim"), ("close", "close"),
         ("closed", "acquisition"))


def lock_plot(table, trace, path, note):
    period = table.t_ref
    micro = 1e6
    figure, (freq_axes, tune_axes, error_axes) = plt.subplots(
        3, 1, sharex=True, figsize=(7, 5.6), gridspec_kw={"height_ratios": [1, 0.8, 1.1]})
    start = trace.time_s * micro

    freq_axes.step(start, trace.ring_hz / 1e9, where="post", color="C0", linewidth=0.9)
    freq_axes.axhline(trace.n * table.f_ref_hz / 1e9, color="0.4", linestyle="--", linewidth=0.7)
    freq_axes.set_ylabel("ring (GHz)")

    tune_axes.step(start, trace.vtune_v, where="post", color="C1", linewidth=0.9)
    for level in control.VLO, control.VMID, control.VHI:
        tune_axes.axhline(table.level(level), color="0.8", linewidth=0.6)
    tune_axes.set_ylabel("VTUNE (V)")

    end = start + period * micro
    lo, hi = table.window(trace.wtrim)
    error_axes.plot(end, trace.error_s * 1e12, ".", color="C2", markersize=2.5)
    error_axes.set_yscale("symlog", linthresh=20, linscale=0.6)
    ticks = [-1e4, -1e3, -1e2, -20, 0, 20, 1e2, 1e3, 1e4]
    error_axes.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    error_axes.axhspan(lo * 1e12, hi * 1e12, color="0.9", label=f"phase window at W = {trace.wtrim}")
    error_axes.legend(loc="lower right", fontsize=7, frameon=False)
    error_axes.set_ylabel("FB - REF (ps)")
    error_axes.set_xlabel("time from reset release (us)")

    # step boundaries, labelled in the top panel
    top = freq_axes.get_ylim()[1]
    for mark, label in STEPS:
        at = trace.marks[mark] * micro
        for axes in (freq_axes, tune_axes, error_axes):
            axes.axvline(at, color="0.6", linewidth=0.6, linestyle=":")
        right = mark != "close"
        freq_axes.text(at + (0.03 if right else -0.03), top, label, rotation=90, va="top",
                       ha="left" if right else "right", fontsize=7)
    lock = trace.lock_s * micro
    for axes in (freq_axes, tune_axes, error_axes):
        axes.axvline(lock, color="C3", linewidth=0.8)
    freq_axes.text(lock + 0.03, top, f"LOCK {lock:.2f} us", rotation=90, va="top", fontsize=7, color="C3")
    for axes in (freq_axes, tune_axes, error_axes):
        axes.grid(True, linewidth=0.3)

    freq_axes.set_title(f"Lock from reset release, N {trace.n}, {table.corner} (model)", fontsize=10)
    figure.text(0.01, 0.005, note, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def noise_plot(table, path, note):
    noise.plot(noise.budget(table, N), path, note=note, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.plots", description=__doc__.split(":")[1].strip())
    parser.add_argument("folder", help="where the PNGs go")
    parser.add_argument("tables", nargs="*", default=TABLES, help="block tables (default: the committed tt and ss)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.tables:
        table = params.load(name)
        note = f"{table_run(table)}, table {name}; python -m model.plots (make plots)"
        trace = bring_up_trace(table)
        lock_plot(table, trace, folder / f"lock_{table.corner}.png", note)
        noise_plot(table, folder / f"noise_{table.corner}.png", note)
        print(f"model.plots: {table.corner}: lock at N {trace.n} after {trace.lock_s * 1e6:.3f} us; "
              f"lock_{table.corner}.png, noise_{table.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
