"""Margins of the sign-off rows from the figures that the benches of signoff sim runs printed.

A row's margin is how far its figure sits inside the limit, in the row's unit: the figure less
the minimum, the maximum less the figure, or the smaller of the two for a row with both. A
negative margin is a miss. Each run folder of `signoff sim --out OUT` (OUT/spec/BENCH/WHERE)
holds the bench's own log, command.log, whose "name = value" lines are its figures; a bench
that finished printed bench_cpu_minutes last.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
FINISHED = "bench_cpu_minutes"

# figures that no row judges but whose move the wire-load report must show
WATCHED = [
    ("osc.kvco_ghz_per_v", "GHz/V", "ring gain in the band nearest 4 GHz"),
    ("osc.fmax_nominal_ghz", "GHz", "fastest band at the top of the control window, no mismatch"),
    ("osc.fmin_nominal_ghz", "GHz", "slowest band at the bottom of the control window, no mismatch"),
    ("loop.kvco_ghz_per_v", "GHz/V", "ring gain the loop bench measured at its band and VTUNE"),
    ("loop.transistor_bw_mhz", "MHz", "closed-loop -3 dB bandwidth of the settling run"),
    ("loop.model_bw_mhz", "MHz", "model's -3 dB bandwidth at the settling run's gain"),
    ("outbuf.ring_ghz", "GHz", "ring rate of the output buffer bench"),
    ("div.div_mw", "mW", "divider power"),
]


class ReportError(RuntimeError):
    """An input the report can't read: the report must not be written as if it could."""


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list | None
    stretch: bool
    owner: str
    open: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            if self.minimum == self.maximum:
                return f"= {self.minimum:g}{unit}"
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"≥ {self.minimum:g}{unit}"
        return f"≤ {self.maximum:g}{unit}"

    def quantity(self, value):
        """A figure with the row's unit."""
        return f"{fmt(value)} {self.unit}" if self.unit else fmt(value)

    def margin(self, value):
        """How far value sits inside the limit, in the row's unit; negative is a miss."""
        if not math.isfinite(value):
            return -math.inf
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides)

    def scale(self):
        """The size a margin is compared with: the limit's magnitude, or None for a zero limit."""
        limits = [abs(x) for x in (self.minimum, self.maximum) if x is not None and x != 0]
        return max(limits) if limits else None

    def judged_at(self, corner):
        return self.corners is None or corner in self.corners


def documents(config):
    """(document, owner) of the limits file a configuration includes, then of the configuration."""
    config = Path(config)
    try:
        own = tomllib.loads(config.read_text())
        found = []
        if "include" in own:
            included = Path(own["include"])
            place = next((p for p in (included, config.parent / included.name) if p.is_file()), None)
            if place is None:
                raise ReportError(f"{config}: the included limits {own['include']} are not found")
            found.append((tomllib.loads(place.read_text()), "specification"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config}: {error}") from None
    return found + [(own, "project")]


def rows(config):
    """The [[spec]] rows of a sign-off configuration and of the limits file it includes."""
    found = []
    for document, owner in documents(config):
        for spec in document.get("spec", []):
            if "figure" not in spec or ("min" not in spec and "max" not in spec):
                raise ReportError(f"row {spec.get('name', '?')} has no figure or no limit")
            found.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                             spec.get("unit", ""), spec.get("corners"), bool(spec.get("stretch")), owner))
    if not found:
        raise ReportError(f"{config}: no rows")
    listed = open_rows(config)
    for row in found:
        row.open = row.name in listed
    return found


def open_rows(config):
    """The rows on the configuration's open list (NAME:spec:ROW lines of pending beside it)."""
    config = Path(config)
    name = documents(config)[-1][0].get("name", config.stem)
    pending = config.parent / "pending"
    if not pending.is_file():
        return set()
    prefix = f"{name}:spec:"
    return {line.split()[0][len(prefix):] for line in pending.read_text().splitlines()
            if line.startswith(prefix)}


def names(config, table):
    """The names of a configuration's [[bench]] or [[corner]] tables, over both documents."""
    found = [entry["name"] for document, _ in documents(config) for entry in document.get(table, [])]
    if not found:
        raise ReportError(f"{config}: no {table}")
    return found


@dataclass
class Run:
    bench: str
    corner: str
    settings: dict
    figures: dict = field(default_factory=dict)
    failure: str | None = None


def parse_where(name, corners):
    """(corner, settings) from a run folder's name, e.g. ss_temp_-40.0_vdd_0.665."""
    corner, *rest = name.split("_")
    if corner not in corners or len(rest) % 2:
        raise ReportError(f"run folder {name} is not CORNER[_NAME_VALUE...] of a known corner")
    return corner, dict(zip(rest[0::2], rest[1::2]))


def parse_command_log(text):
    """(figures, failure) from a bench's own log: failure is None for a bench that finished."""
    figures = {name: float(value) for name, value in VALUE.findall(text)}
    failed = [line for line in text.splitlines() if line.startswith("bench failed:")]
    if failed:
        return figures, failed[-1][len("bench failed:"):].strip()
    if FINISHED not in figures:
        return figures, f"the bench printed no {FINISHED}, so it did not finish"
    return figures, None


def read_runs(folder, corners):
    """Every bench run below a signoff sim output folder, as Runs."""
    found = []
    for where in sorted(Path(folder).glob("spec/*/*/")):
        bench = where.parent.name
        corner, settings = parse_where(where.name, corners)
        run = Run(bench, corner, settings)
        log = where / "command.log"
        if not log.is_file():
            run.failure = "no command.log in its run folder"
        else:
            figures, run.failure = parse_command_log(log.read_text(errors="replace"))
            # a bench that stopped may have printed some figures first; none of them is judged
            if run.failure is None:
                run.figures = {f"{bench}.{name}": value for name, value in figures.items()}
        found.append(run)
    if not found:
        raise ReportError(f"no bench run below {folder}")
    return found


def fmt(value, digits=4):
    if value is None:
        return "—"
    if not math.isfinite(value):
        return str(value)
    return f"{value:.{digits}g}"


def share(move, margin):
    """A margin's move as a share of the margin it moved from, in %; None without a margin."""
    if margin is None or move is None or margin <= 0:
        return None
    return 100 * move / margin


def smallest(entries, count=3):
    """The count entries with the least margin against their limit's size, misses first.

    entries: (row, where, value); rows with a zero limit (counts of errors) come first when
    missed, the largest count first, and are left out when met, as are stretch rows.
    """
    ranked = []
    for row, where, value in entries:
        margin = row.margin(value)
        size = row.scale()
        if margin < 0 and size is None:
            ranked.append(((0, margin), row, where, value, margin))
        elif margin < 0 or (size is not None and not row.stretch):
            ranked.append(((1, margin / size), row, where, value, margin))
    ranked.sort(key=lambda item: item[0])
    return ranked[:count]


def status(row, value):
    if value is None:
        return "no figure"
    return "met" if row.margin(value) >= 0 else "**missed**"


# ---- wire2

def wire2(spec_rows, runs, commit, corners):
    """The wire-load report's Markdown and the list of runs that printed no figures."""
    table, failures, runs_by_key = {}, [], {}
    for run in runs:
        wirex = run.settings.get("wirex")
        if wirex is None:
            raise ReportError(f"{run.bench} at {run.corner}: the run has no wirex setting")
        key = (run.bench, run.corner, float(wirex))
        runs_by_key[key] = run
        if run.failure is not None:
            failures.append(f"{run.bench} at {run.corner}, wirex = {float(wirex):g}: {run.failure}")
        table[key] = run.figures
    benches = sorted({bench for bench, _, _ in table})
    for bench in benches:
        for corner in corners:
            for wirex in (1.0, 2.0):
                if (bench, corner, wirex) not in table:
                    failures.append(f"{bench} at {corner}, wirex = {wirex:g}: no run in its folder")

    def value(figure, corner, wirex):
        bench = figure.split(".", 1)[0]
        return table.get((bench, corner, wirex), {}).get(figure)

    lines = [
        "# Margins with wire loads doubled",
        "",
        f"Generated by `make wire2` (sweeps/wire2.tcl, measure/margins.py) from signoff sim runs of "
        f"commit {commit}. Do not edit by hand. Every figure is from the schematic (transistors, no "
        "extraction) except the blocks bench's rows, which are the phase model on the block table "
        "that bench measured in the same run; random jitter is an estimate. wirex = 2 doubles the "
        "wire load {cw} on every net of the whole IP, leaves, ring and divider internals included.",
        "",
        "Margin: how far the figure sits inside the limit, in the row's unit (negative is a miss). "
        "Move: the margin at wirex = 2 less the margin at wirex = 1, in the row's unit and as a share "
        "of the margin at wirex = 1.",
        "",
    ]
    at1, at2, lost = [], [], []
    body = ["## Rows", "",
            "| row | limit | corner | wirex = 1 | wirex = 2 | margin at 1 | margin at 2 | move | share of margin (%) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        if row.bench not in benches:
            continue
        for corner in corners:
            if not row.judged_at(corner):
                continue
            one, two = value(row.figure, corner, 1.0), value(row.figure, corner, 2.0)
            for wirex, figure in ((1.0, one), (2.0, two)):
                run = runs_by_key.get((row.bench, corner, wirex))
                if figure is None and run is not None and run.failure is None and not row.open:
                    failures.append(f"{row.name} at {corner}, wirex = {wirex:g}: the run printed no {row.figure}")
            m1 = None if one is None else row.margin(one)
            m2 = None if two is None else row.margin(two)
            move = None if m1 is None or m2 is None else m2 - m1
            if one is not None:
                at1.append((row, corner, one))
            if two is not None:
                at2.append((row, corner, two))
            if m1 is not None and m2 is not None and m1 >= 0 > m2 and not row.stretch:
                lost.append(f"{row.name} at {corner}: {fmt(one)} to {row.quantity(two)} ({row.limit()})")
            name = f"{row.name} (stretch)" if row.stretch else row.name
            body.append(f"| {name} | {row.limit()} | {corner} | {cell(row, one)} | "
                        f"{cell(row, two)} | {fmt(m1)} | {fmt(m2)} | {fmt(move, 3)} | "
                        f"{fmt(share(move, m1), 3)} |")
    summary = ["## Summary", ""]
    summary.append("Rows met at wirex = 1 and missed at wirex = 2: "
                   + ("; ".join(lost) if lost else "none") + ".")
    summary.append("")
    for label, entries in (("wirex = 1", at1), ("wirex = 2", at2)):
        summary.append(f"Three smallest margins at {label} (against the limit's size; misses first):")
        summary.append("")
        for _, row, where, figure, margin in smallest(entries):
            summary.append(f"- {row.name} at {where}: {row.quantity(figure)} against {row.limit()}, "
                           f"margin {fmt(margin)}")
        summary.append("")
    watched = ["## Figures without a row", "",
               "| figure | what | corner | wirex = 1 | wirex = 2 | move (%) |", "|---|---|---|---|---|---|"]
    for figure, unit, what in WATCHED:
        if figure.split(".", 1)[0] not in benches:
            continue
        for corner in corners:
            one, two = value(figure, corner, 1.0), value(figure, corner, 2.0)
            move = None if one in (None, 0) or two is None else 100 * (two - one) / abs(one)
            watched.append(f"| {figure} ({unit}) | {what} | {corner} | {fmt(one)} | {fmt(two)} | {fmt(move, 3)} |")
    return "\n".join(lines + failure_list(failures) + summary + body + [""] + watched + [""]), failures


def failure_list(failures):
    if not failures:
        return []
    return ["## Runs that printed no figures", ""] + [f"- {text}" for text in failures] + [""]


def cell(row, value):
    """A figure, marked where it misses its row."""
    missed = value is not None and row.margin(value) < 0
    return f"{fmt(value)} (missed)" if missed else fmt(value)


# ---- crossings

# the divider counts right up to this many times the ring's fastest rate
DIVIDER_HEADROOM = 1.2


def divider_check(div, osc):
    """(divider fmax, ring's fastest rate, verdict) from a crossing's div and osc runs."""
    fmax = div.figures.get("div.fmax_ghz") if div else None
    ring = osc.figures.get("osc.fmax_ghz") if osc else None
    if fmax is None or ring is None:
        return fmax, ring, "—"
    return fmax, ring, "yes" if fmax >= DIVIDER_HEADROOM * ring else "**no**"

def crossings(spec_rows, named_runs, commit):
    """The crossings report's Markdown and the list of runs that printed no figures.

    named_runs: (crossing name, its runs, the benches asked for there or None for every bench
    that ran at any crossing) in order.
    """
    lines = [
        "# Each block's shortest bench at the crossings",
        "",
        f"Generated by `make crossings` (sweeps/crossings.tcl, measure/margins.py) from signoff sim "
        f"runs made at commits {commit}. Do not edit by hand. Every figure is from the schematic "
        "(transistors, no extraction) except the blocks bench's rows, which are the phase model on "
        "the block table that bench measured in the same run; random jitter is an estimate. A row "
        "is judged at a crossing when it is judged at the crossing's base corner.",
        "",
    ]
    failures, table, wheres, judged = [], {}, {}, []
    for name, runs, _ in named_runs:
        for run in runs:
            wheres[name] = " ".join([run.corner] + [f"{k}={v}" for k, v in run.settings.items()])
            if run.failure is not None:
                failures.append(f"{run.bench} at {name} ({wheres[name]}): {run.failure}")
            table[(name, run.bench)] = run
    names = [name for name, _, _ in named_runs]
    benches = sorted({bench for _, bench in table})
    for name, _, asked in named_runs:
        for bench in asked or benches:
            if (name, bench) not in table:
                failures.append(f"{bench} at {name}: no run in its folder")
        div = table.get((name, "div"))
        if div and div.failure is None and "div.fmax_ghz" not in div.figures:
            failures.append(f"div at {name}: no fmax, so the divider ran without its fmax grid")
    lines += ["| crossing | corner and settings |", "|---|---|"]
    lines += [f"| {name} | {wheres.get(name, '—')} |" for name in names]
    lines.append("")
    rows_md = ["## Rows", "", "| bench | row | limit | " + " | ".join(names) + " |",
               "|---|---|---|" + "---|" * len(names)]
    missed = []
    for bench in benches:
        for row in spec_rows:
            if row.bench != bench or row.stretch:
                continue
            cells = []
            for name in names:
                run = table.get((name, bench))
                corner = run.corner if run else None
                if run is None or not row.judged_at(corner):
                    cells.append("not judged here" if run else "not run")
                    continue
                figure = run.figures.get(row.figure)
                if figure is None:
                    cells.append("open" if row.open and run.failure is None else "no figure")
                    if run.failure is None and not row.open:
                        failures.append(f"{row.name} at {name}: the run printed no {row.figure}")
                    continue
                judged.append((row, name, figure))
                if row.margin(figure) < 0:
                    missed.append(f"{row.name} at {name}: {row.quantity(figure)} ({row.limit()})")
                cells.append(cell(row, figure))
            rows_md.append(f"| {bench} | {row.name} | {row.limit()} | " + " | ".join(cells) + " |")
    divider = ["## Divider against the ring's fastest rate", "",
               f"The divider must count right up to {DIVIDER_HEADROOM:g} times the ring's fastest rate "
               "(architecture, oscillator and bands).", "",
               "| crossing | divider fmax over N = 12..24 (GHz) | ring's fastest rate, osc fmax (GHz) | "
               f"{DIVIDER_HEADROOM:g} × that (GHz) | divides there |",
               "|---|---|---|---|---|"]
    for name in names:
        fmax, ring, verdict = divider_check(table.get((name, "div")), table.get((name, "osc")))
        if verdict == "**no**":
            missed.append(f"divider at {name}: fmax {fmt(fmax)} GHz under {DIVIDER_HEADROOM:g} × the ring's {fmt(ring)} GHz")
        needed = None if ring is None else DIVIDER_HEADROOM * ring
        divider.append(f"| {name} | {fmt(fmax)} | {fmt(ring)} | {fmt(needed)} | {verdict} |")
    summary = ["## Summary", "", "Rows missed at a crossing: " + ("; ".join(missed) if missed else "none") + ".", "",
               "Three smallest margins over the crossings (against the limit's size; misses first):", ""]
    for _, row, where, figure, margin in smallest(judged):
        summary.append(f"- {row.name} at {where}: {row.quantity(figure)} against {row.limit()}, margin {fmt(margin)}")
    return "\n".join(lines + failure_list(failures) + summary + [""] + rows_md + [""] + divider + [""]), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.margins", description=__doc__.split("\n\n")[0])
    parser.add_argument("report", choices=["wire2", "crossings"])
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", action="append", required=True,
                        help="a signoff sim output folder; crossings: one a crossing, named by the folder, "
                             "with =BENCH,BENCH for the benches asked for there")
    parser.add_argument("--commit", required=True, help="the commit the runs were made at")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        spec_rows = rows(args.config)
        corners = names(args.config, "corner")
        if args.report == "wire2":
            if len(args.runs) != 1:
                raise ReportError("wire2 reads one output folder")
            text, failures = wire2(spec_rows, read_runs(args.runs[0], corners), args.commit, corners)
        else:
            named = []
            for entry in args.runs:
                folder, _, asked = entry.partition("=")
                named.append((Path(folder).name, read_runs(folder, corners), asked.split(",") if asked else None))
            text, failures = crossings(spec_rows, named, args.commit)
    except ReportError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"margins: wrote {args.out}")
    for failure in failures:
        print(f"margins: no figures: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
