"""Tuning-curve plots of the ring's 16 bands from the osc bench's tuning.csv, one PNG a corner."""

import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from .error import MeasurementError

BANDS = 16
RANGE_GHZ = (3.0, 6.0)
LEVELS = (("VLO", 0.25), ("VMID", 0.5), ("VHI", 0.75))
HEADER = re.compile(r"^#.*columns VTUNE((?:\s+[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)+)\s*$")


def read_table(path):
    """(VTUNE points in V, GHz by band and point with nan where not run) from a tuning.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no tuning table")
    lines = path.read_text().splitlines()
    headers = [match for match in map(HEADER.match, lines) if match]
    if len(headers) != 1:
        raise MeasurementError(f"{path}: no comment line gives the VTUNE columns")
    tune = np.array([float(value) for value in headers[0].group(1).split()])
    rows = []
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        try:
            row = [float(value) for value in line.split(",")]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(tune):
            raise MeasurementError(f"{path}:{number}: {len(row)} values for {len(tune)} VTUNE points")
        rows.append(row)
    table = np.array(rows)
    if len(rows) != BANDS:
        raise MeasurementError(f"{path}: {len(rows)} bands, not {BANDS}")
    if np.any(np.diff(tune) <= 0):
        raise MeasurementError(f"{path}: VTUNE points do not rise")
    for band in range(BANDS):
        measured = np.isfinite(table[band])
        if measured.sum() < 2:
            raise MeasurementError(f"{path}: band {band} has fewer than two points")
        if np.any(table[band, measured] <= 0):
            raise MeasurementError(f"{path}: band {band} has a frequency at or below zero")
    return tune, table


def supply(tune):
    """VDD from the VTUNE points, which run from VLO to VHI."""
    vdd = tune[-1] - tune[0]
    return vdd / (LEVELS[-1][1] - LEVELS[0][1])


def plot(tune, table, corner, note, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vdd = supply(tune)
    figure, axes = plt.subplots(figsize=(6.2, 4.6), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))

    # covered range and control levels
    for ghz in RANGE_GHZ:
        axes.axhline(ghz, color="firebrick", linewidth=0.9, linestyle="--")
        axes.annotate(f"{ghz:.1f} GHz", (0.5 * (tune[0] + tune[len(tune) // 2]), ghz), xytext=(0, 2),
                      textcoords="offset points", fontsize=7, color="firebrick", ha="center",
                      bbox={"facecolor": "white", "edgecolor": "none", "pad": 0.5})
    for name, share in LEVELS:
        axes.axvline(share * vdd, color="0.5", linewidth=0.7, linestyle=":")
        axes.annotate(name, (share * vdd, 1.0), xycoords=("data", "axes fraction"), xytext=(2, -10),
                      textcoords="offset points", fontsize=7, color="0.3")

    # bands, each through its simulated points
    ends = []
    for band in range(BANDS):
        run = np.isfinite(table[band])
        axes.plot(tune[run], table[band, run], marker="o", markersize=2.5, linewidth=1, color=colours[band])
        ends.append((table[band, run][-1], tune[run][-1], band))

    # labels of the slow bands crowd at VHI, so each is kept a label's height above the next
    gap = 0.033 * (np.nanmax(table) - np.nanmin(table))
    floor = -np.inf
    for ghz, volts, band in sorted(ends):
        place = max(ghz, floor + gap)
        axes.annotate(str(band), (volts, place), xytext=(4, -2), textcoords="offset points", fontsize=6)
        floor = place

    axes.set_xlim(tune[0] - 0.02 * vdd, tune[-1] + 0.06 * vdd)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Tuning curves by band at {corner}, VDD {vdd:.3f} V (schematic, osc bench)", fontsize=9)
    axes.grid(alpha=0.3, linewidth=0.4)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 130)), fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.045, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.tuning", description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run or signoff sim --out folders with spec/osc/CORNER/")
    parser.add_argument("--commit", required=True, help="the commit the runs were made at")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    try:
        for corner in args.corners.split(","):
            found = [Path(run) / "spec" / "osc" / corner / "tuning.csv" for run in args.runs]
            found = [path for path in found if path.is_file()]
            if len(found) != 1:
                raise MeasurementError(f"{len(found)} osc runs at {corner} below {', '.join(args.runs)}, not one")
            tune, table = read_table(found[0])
            run = found[0].parents[3]
            note = (f"osc bench run {run} at commit {args.commit}; points are simulated, "
                    "every band at VLO, VMID and VHI and the band nearest 4 GHz at seven levels")
            path = Path(args.out) / f"tuning_{corner}.png"
            plot(tune, table, corner, note, path)
            print(f"tuning: wrote {path}")
    except MeasurementError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
