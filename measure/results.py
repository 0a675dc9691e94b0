"""The results tables of the README and the datasheet, from the benches' figures of a sign-off run.

Each bench run folder below a run (OUT/spec/BENCH/CORNER, from `signoff run` or `signoff sim
--out OUT`) holds the bench's own log, command.log, whose "name = value" lines are its figures.
A row's limit comes from the sign-off configuration, and every table is written between its
markers in each document, so the README and the datasheet always show the same figures.
"""

import argparse
import hashlib
import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .margins import FINISHED, VALUE, ReportError, names, parse_where, rows

CORNERS = ("tt", "ss", "ff")


@dataclass(frozen=True)
class Line:
    """One row of a results table: what it shows, where the figure comes from and how it reads."""
    label: str
    unit: str
    figure: str
    limits: tuple = ()
    source: str = "schematic"
    run: str = ""
    digits: int = 2
    corners: tuple = CORNERS
    upper: str | None = None
    pending: str | None = None
    signed: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


# The rows of the tables, in order. limits names the configuration's rows whose bounds the
# line shows; upper, where given, is a second figure shown as figure..upper (a range). pending
# names the open item that excuses a missing figure for a line that has no row of its own.
RESULTS = [
    Line("output range, lowest", "GHz", "osc.fmin_ghz", ("range_low",), run="osc, ten seeds"),
    Line("output range, highest", "GHz", "osc.fmax_ghz", ("range_high",), run="osc, ten seeds"),
    Line("band overlap", "% of span", "osc.overlap_pct", ("band_overlap",), run="osc", digits=1),
    Line("band reach margin", "%", "osc.reach_margin_pct", ("reach_margin",), run="osc, ten seeds"),
    Line("band 0 at VMID", "GHz", "osc.f_mid_b0", ("band0_vmid",), run="osc, ten seeds"),
    Line("band 15 at VMID", "GHz", "osc.f_mid_b15", ("band15_vmid",), run="osc, ten seeds"),
    Line("gain ratio where the 4 GHz band locks", "", "osc.gain_ratio", ("lock_gain_ratio",), run="osc",
         digits=3),
    Line("pump code the trim picks, N = 12..24", "", "osc.code_min", ("pump_code_min", "pump_code_max"),
         run="osc", digits=0, upper="osc.code_max"),
    Line("values of N whose pump code is clipped", "", "osc.codes_clipped", ("pump_code_clipped",),
         run="osc", digits=0),
    Line("NB off its operating point at EN_RING", "%", "osc.nb_at_ring_enable_abs_pct",
         ("bias_settled_at_ring_enable",), run="osc, power-up", digits=3),
    Line("V-to-I settling after EN_RING", "ns", "osc.settle_ns", ("vi_settle",), run="osc, power-up"),
    Line("ring over the first band count against settled", "%", "osc.ring_start_abs_pct", ("ring_start_error",),
         run="osc, power-up", digits=3),
    Line("band-bit sensitivity, 4 GHz band", "MHz/V", "bandbits.sensitivity_mhz_per_v",
         ("band_bit_sensitivity",), run="bandbits", digits=1),
    Line("static phase error, ten seeds, trim codes, REF at 20 and 80 ps", "ps", "pfdcp.spe_ps",
         ("static_phase_error",), run="pfdcp"),
    Line("lock margin: window edge less static error, worst seed", "ps", "pfdcp.lock_margin_ps",
         ("lock_margin",), run="pfdcp"),
    Line("pump UP/DN mismatch, ten seeds, trim codes, lock interval", "%", "pfdcp.mismatch_pct",
         ("pump_match",), run="pfdcp"),
    Line("pump current spread over seeds, min(UP, DN)", "%", "pfdcp.icp_dev_pct", ("pump_current_spread",),
         run="pfdcp"),
    Line("pump start-up from EN_BIAS", "ns", "pfdcp.startup_ns", ("pump_startup",), run="pfdcp", digits=1),
    Line("pump settling after the trim's code step", "ns", "pfdcp.code_step_ns", ("pump_code_step",), run="pfdcp",
         digits=1),
    Line("iref's gate G at the end of the idle runs, peak to peak", "mV", "pfdcp.iref_ringing_mv", ("iref_ringing",),
         run="pfdcp, ten seeds and NK2 +20 mV", digits=3),
    Line("pump's down gate NG at the end of the idle runs, peak to peak", "mV", "pfdcp.ng_ringing_mv",
         ("pump_gate_ringing",), run="pfdcp, ten seeds and NK2 +20 mV", digits=3),
    Line("phase window at the calibrated word, narrowest", "ps", "pfdcp.tw_min_ps", ("window_min",),
         run="pfdcp, ten seeds"),
    Line("phase window at the calibrated word, widest", "ps", "pfdcp.tw_max_ps", ("window_max",),
         run="pfdcp, ten seeds"),
    Line("forced VTUNE error", "mV", "vforce.vtune_error_mv", ("forced_vtune_error",), run="vforce"),
    Line("output buffer edge into 50 fF", "ps", "outbuf.edge_ps", ("outbuf_edges",), run="outbuf", digits=1),
    Line("divider, wrong ratios N = 12..24 at 12 GHz", "", "div.ratio_errors", ("div_ratio_errors",),
         run="div", digits=0),
    Line("lock error, last 16 cycles after a 50 ps step", "ps", "loop.lock_error_ps",
         ("lock_typical", "lock_corners"), run="loop, settling run"),
    Line("model against transistors after the step: overshoot", "% apart", "loop.overshoot_diff_pct",
         ("model_overshoot",), source="model", run="loop, settling run and model", digits=1),
    Line("model against transistors after the step: settling", "% apart", "loop.settling_diff_pct",
         ("model_settling",), source="model", run="loop, settling run and model", digits=1),
    Line("model against transistors: -3 dB bandwidth", "% apart", "loop.bw_diff_pct",
         ("loop_bandwidth_agreement",), source="model", run="loop, settling run and model", digits=1),
    Line("peaking of the settling run's step response", "dB", "loop.transistor_peaking_db", ("loop_peaking",),
         run="loop, settling run"),
    Line("Icp at closing against settled", "% off", "loop.icp_closing_error_pct", ("icp_at_closing",),
         run="loop, pump check", digits=3),
    Line("ring before closing against N·f_ref", "ppm", "loop.closing_ppm",
         ("lock_closing_frequency_low", "lock_closing_frequency_high"), run="loop, locked run", signed=True),
    Line("drift over the ten judged cycles", "ps", "loop.drift_ps", ("lock_drift",), run="loop, locked run"),
    Line("ring cycles per reference cycle", "", "loop.ratio", ("ratio_typical", "ratio_corners"),
         run="loop, locked run", digits=6),
    Line("reference spur at 4.0 GHz", "dBc", "loop.spur_dbc", ("ref_spur", "ref_spur_stretch"),
         run="loop, locked run", digits=1),
    Line("deterministic jitter, peak to peak", "ps", "loop.dj_pp_ps", ("det_jitter", "det_jitter_stretch"),
         run="loop, locked run"),
    Line("ring cycles between FB edges", "", "loop.fb_count", ("lock_count",), run="loop, locked run", digits=0),
    Line("phase error taken back after a 20 ps REF step", "ps", "loop.step_correction_ps", ("lock_correction",),
         run="loop, locked run"),
    Line("power at 6.0 GHz", "mW", "power.total_mw", ("power", "power_corners"), run="power"),
    Line("closed-loop bandwidth, least over the cases", "MHz", "blocks.bw_min_mhz",
         ("bandwidth_low", "bandwidth_low_typical"), source="model", run="blocks"),
    Line("closed-loop bandwidth, largest over the cases", "MHz", "blocks.bw_max_mhz", ("bandwidth_high",),
         source="model", run="blocks"),
    Line("peaking, largest over the cases", "dB", "blocks.peaking_db", ("peaking",), source="model",
         run="blocks"),
    Line("integrated jitter at 4.0 GHz, 10 kHz to 100 MHz (estimate)", "ps rms", "blocks.jitter_rms_ps",
         ("jitter_rms",), source="model", run="blocks"),
    Line("lock time from reset release, worst N", "µs", "blocks.lock_time_us", ("lock_time",), source="model",
         run="blocks"),
    Line("false loss-of-lock events, 8 × 2^20 locked cycles at a 10 ps margin", "", "blocks.false_lol_events",
         ("false_lock_loss",), source="model", run="blocks", digits=0),
    Line("bring-up code against the model, failures over every N", "", "blocks.bringup_failures", ("bringup",),
         source="model", run="blocks", digits=0),
    Line("logic bench, failed checks", "", "logic.failures", ("logic_bench",), source="RTL",
         run="logic (cocotb, Icarus)", digits=0, corners=("tt",)),
    Line("logic reset test, unknown outputs", "", "logic.reset_unknowns", ("logic_reset",), source="RTL",
         run="logic (Icarus)", digits=0, corners=("tt",)),
    Line("bring-up trace replayed on the logic, mismatches", "", "logic.replay_mismatches", ("logic_replay",),
         source="RTL", run="logic (cocotb)", digits=0, corners=("tt",)),
    Line("logic layout, worst slack at the slow corner, 5% derate", "ns", "flow.slack_slow_ns",
         ("flow_slack_slow",), source="layout", run="flow (OpenROAD)", digits=3, corners=("tt",)),
    Line("logic layout, worst slack at the fast corner, 5% derate", "ns", "flow.slack_fast_ns",
         ("flow_slack_fast",), source="layout", run="flow (OpenROAD)", digits=3, corners=("tt",)),
    Line("logic layout, violations after routing", "", "flow.route_violations", ("flow_violations",),
         source="layout", run="flow (OpenROAD)", digits=0, corners=("tt",)),
]

# The temperature a locked part can take after calibrating at the corner, before VTUNE reaches
# the end of its band's range; the model prints them with its bandwidth figures.
DRIFT = [
    Line("warm-up after calibration, until VTUNE reaches VLO", "K", "blocks.drift_warm_k", source="model",
         run="blocks", digits=0, pending="bandwidth_drift"),
    Line("cool-down after calibration, until VTUNE reaches VHI", "K", "blocks.drift_cool_k", source="model",
         run="blocks", digits=0, pending="bandwidth_drift"),
]

TABLES = {"results": RESULTS, "drift": DRIFT}


# ---- reading a run

@dataclass
class Found:
    """The figures of every bench run below one or more run folders."""
    values: dict
    folders: dict


def read_log(text, where):
    """Every value printed under each name in a bench's command.log; a bench that did not finish
    fails, since figures it printed before it stopped are not judged."""
    failed = [line for line in text.splitlines() if line.startswith("bench failed:")]
    if failed:
        raise ReportError(f"{where}: {failed[-1]}")
    values = {}
    for name, value in VALUE.findall(text):
        values.setdefault(name, []).append(float(value))
    if FINISHED not in values:
        raise ReportError(f"{where}: the bench printed no {FINISHED}, so it did not finish")
    return values


def read_runs(folders, corners):
    """The figures of the bench runs below each folder, as {(figure, corner): [values]}. A bench
    that ran at a corner in two of the folders is an error, since a row must name one run."""
    values, origin = {}, {}
    for folder in folders:
        found = sorted(Path(folder).glob("spec/*/*/"))
        if not found:
            raise ReportError(f"no bench run below {folder}")
        for where in found:
            bench = where.parent.name
            corner, settings = parse_where(where.name, corners)
            if settings:
                raise ReportError(f"{where}: a run away from the corner ({where.name}) has no place in the results")
            if (bench, corner) in origin:
                raise ReportError(f"{bench} at {corner} ran in both {origin[bench, corner]} and {folder}")
            origin[bench, corner] = str(folder)
            log = where / "command.log"
            if not log.is_file():
                raise ReportError(f"{where}: no command.log")
            for name, numbers in read_log(log.read_text(errors="replace"), where).items():
                values[f"{bench}.{name}", corner] = numbers
    return Found(values, origin)


def pending_keys(config):
    """The first word of every line of the open list beside the configuration."""
    pending = Path(config).parent / "pending"
    if not pending.is_file():
        raise ReportError(f"{pending} is missing")
    return {line.split()[0] for line in pending.read_text().splitlines() if line.strip() and not line.startswith("#")}


# ---- judging a line

@dataclass
class Bounds:
    minimum: float | None
    maximum: float | None
    stretch_minimum: float | None
    stretch_maximum: float | None
    corners: set
    rows: list


def bounds(line, spec_rows):
    named = {row.name: row for row in spec_rows}
    missing = [name for name in line.limits if name not in named]
    if missing:
        raise ReportError(f"{line.label}: no row {', '.join(missing)} in the configuration")
    chosen = [named[name] for name in line.limits]
    for row in chosen:
        if row.figure not in (line.figure, line.upper):
            raise ReportError(f"{line.label}: row {row.name} judges {row.figure}, not {line.figure}")
    hard = [row for row in chosen if not row.stretch]
    soft = [row for row in chosen if row.stretch]

    def pick(found, attribute, best):
        values = [getattr(row, attribute) for row in found if getattr(row, attribute) is not None]
        return best(values) if values else None

    corners = set()
    for row in hard:
        corners |= set(row.corners or CORNERS)
    return Bounds(pick(hard, "minimum", max), pick(hard, "maximum", min), pick(soft, "minimum", max),
                  pick(soft, "maximum", min), corners, hard)


def worst(values, limit):
    """The value furthest on the wrong side where a bench printed a figure more than once."""
    if len(values) == 1:
        return values[0]
    if limit.minimum is not None and limit.maximum is None:
        return min(values)
    if limit.maximum is not None and limit.minimum is None:
        return max(values)
    if limit.minimum is not None and limit.maximum is not None:
        centre = (limit.minimum + limit.maximum) / 2
        return max(values, key=lambda value: abs(value - centre))
    if len(set(values)) > 1:
        raise ReportError(f"printed {len(values)} different values and no limit says which is worst")
    return values[0]


def missed(value, limit, upper=None):
    low = value if upper is None else min(value, upper)
    high = value if upper is None else max(value, upper)
    return ((limit.minimum is not None and low < limit.minimum)
            or (limit.maximum is not None and high > limit.maximum))


def number(value, digits, signed=False):
    if digits == 0 and value != round(value):
        text = f"{value:g}"
    else:
        text = f"{value:.{digits}f}"
    if text.startswith("-") and float(text) == 0:
        text = text[1:]
    return "+" + text if signed and value > 0 else text


def limit_text(limit, corners):
    def bound(value):
        return f"{value:g}"

    if limit.minimum is None and limit.maximum == 0:
        text = "0"
    elif limit.minimum is not None and limit.maximum is not None:
        if limit.minimum == limit.maximum:
            text = bound(limit.minimum)
        elif limit.minimum == -limit.maximum:
            text = f"±{bound(limit.maximum)}"
        else:
            text = f"{bound(limit.minimum)}..{bound(limit.maximum)}"
    elif limit.minimum is not None:
        text = f"≥ {bound(limit.minimum)}"
    elif limit.maximum is not None:
        text = f"≤ {bound(limit.maximum)}"
    else:
        return "none"
    if limit.corners and limit.corners != set(corners):
        text += " at " + ", ".join(corner for corner in CORNERS if corner in limit.corners)
    if limit.stretch_maximum is not None:
        text += f" (stretch ≤ {bound(limit.stretch_maximum)})"
    if limit.stretch_minimum is not None:
        text += f" (stretch ≥ {bound(limit.stretch_minimum)})"
    return text


def cell(line, limit, found, corner, waived):
    """One figure as the table shows it: bold where it misses a limit judged at that corner."""
    def value_of(figure):
        values = found.values.get((figure, corner))
        if values is None:
            return None
        try:
            return worst(values, limit)
        except ReportError as error:
            raise ReportError(f"{figure} at {corner}: {error}") from None

    value = value_of(line.figure)
    upper = value_of(line.upper) if line.upper else None
    if value is None or (line.upper and upper is None):
        if waived:
            return "**no figure**", True
        if (line.bench, corner) not in found.folders:
            raise ReportError(f"{line.label}: no {line.bench} run at {corner}")
        raise ReportError(f"{line.label}: the {line.bench} run at {corner} printed no "
                          f"{line.upper if value is not None else line.figure}")
    if not math.isfinite(value) or (upper is not None and not math.isfinite(upper)):
        raise ReportError(f"{line.label}: {line.figure} at {corner} is not a number")
    text = number(value, line.digits, line.signed)
    if upper is not None:
        text += ".." + number(upper, line.digits, line.signed)
    judged = corner in limit.corners
    return (f"**{text}**" if judged and missed(value, limit, upper) else text), False


def table(lines, spec_rows, found, open_items):
    """The Markdown table of some lines and the names of the open items that left a cell empty."""
    header = ["| row | limit | tt | ss | ff | from | bench, run |", "|---|---|---|---|---|---|---|"]
    body, empty = [], []
    for line in lines:
        limit = bounds(line, spec_rows)
        keys = {f"pll:spec:{row.name}" for row in limit.rows} | ({line.pending} if line.pending else set())
        waived = sorted(keys & open_items)
        cells, excused = [], []
        for corner in CORNERS:
            if corner not in line.corners:
                cells.append("")
                continue
            text, none = cell(line, limit, found, corner, bool(waived))
            if none:
                excused.append(corner)
            cells.append(text)
        if excused:
            empty.append(f"{line.label} at {', '.join(excused)} ({', '.join(waived)})")
        label = f"{line.label} ({line.unit})" if line.unit else line.label
        run = line.run
        if len(set(found.folders.values())) > 1:
            folders = sorted({found.folders[line.bench, corner] for corner in line.corners
                              if (line.bench, corner) in found.folders})
            run += ", " + ", ".join(f"`{folder}`" for folder in folders)
        body.append(f"| {label} | {limit_text(limit, line.corners)} | " + " | ".join(cells)
                    + f" | {line.source} | {run} |")
    return header + body, empty


# ---- the run's name and the documents

def inputs_match(folder, root):
    """Whether every input file a signoff run's report.json lists still has the hash it had."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        return None
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{report}: {error}") from None
    changed = []
    for name, digest in inputs.items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def verdict(folder):
    report = Path(folder) / "report.json"
    if not report.is_file():
        return None
    try:
        return json.loads(report.read_text())["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{report}: {error}") from None


def head_commit(root):
    done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode:
        raise ReportError(f"no commit given and git can't name HEAD: {done.stderr.strip()}")
    return done.stdout.strip()


def caption(folders, commit, verdicts):
    runs = " and ".join(f"`{folder}`" for folder in folders)
    said = "".join(f" (signoff {verdict})" for verdict in verdicts if verdict)
    return (f"Generated by `make results` (measure/results.py) from {runs}{said} at commit {commit}. "
            "Do not edit by hand.")


MARK = "<!-- {name} table: generated by measure/results.py, {side} -->"


def splice(text, name, block, where):
    begin, end = MARK.format(name=name, side="begin"), MARK.format(name=name, side="end")
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ReportError(f"{where}: needs one pair of markers for the {name} table")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + block + "\n" + end + tail


def render(config, folders, commit, documents, tables=None):
    """{document: new text}, with each table that a document has markers for, and the cells that
    open items left empty. tables: {name: lines}, by default every table."""
    tables = TABLES if tables is None else tables
    chosen = tuple(tables)
    spec_rows = rows(config)
    corners = names(config, "corner")
    if tuple(corners) != CORNERS:
        raise ReportError(f"{config}: corners {', '.join(corners)}, where the tables show {', '.join(CORNERS)}")
    found = read_runs(folders, corners)
    open_items = pending_keys(config)
    head = caption(folders, commit, [verdict(folder) for folder in folders])
    blocks, empties = {}, []
    for name in chosen:
        lines, empty = table(tables[name], spec_rows, found, open_items)
        note = ["", f"No figure yet, as listed in `signoff/pending`: {'; '.join(empty)}."] if empty else []
        blocks[name] = "\n".join([head, ""] + lines + note)
        empties += empty
    written = {}
    for path in documents:
        text = Path(path).read_text()
        placed = [name for name in chosen if MARK.format(name=name, side="begin") in text]
        if not placed:
            raise ReportError(f"{path}: no markers for the {' or '.join(chosen)} table")
        for name in placed:
            text = splice(text, name, blocks[name], path)
        written[path] = text
    unplaced = [name for name in chosen if not any(MARK.format(name=name, side="begin") in text
                                                   for text in written.values())]
    if unplaced:
        raise ReportError(f"no document has markers for the {', '.join(unplaced)} table")
    return written, empties


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.results", description=__doc__.split("\n\n")[0])
    parser.add_argument("runs", nargs="+", help="a signoff run's folder (build/signoff/pll) or signoff sim --out folders")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--commit", help="the commit the run was made at (default HEAD, if the run's inputs match it)")
    parser.add_argument("--tables", default=",".join(TABLES), help="tables to write, of " + ", ".join(TABLES))
    parser.add_argument("--documents", nargs="+", default=["README.md", "doc/datasheet.md"])
    args = parser.parse_args(argv)
    root = Path(args.config).resolve().parent.parent
    try:
        chosen = tuple(args.tables.split(","))
        unknown = [name for name in chosen if name not in TABLES]
        if unknown:
            raise ReportError(f"no table {', '.join(unknown)}")
        commit = args.commit
        if commit is None:
            for folder in args.runs:
                changed = inputs_match(folder, root)
                if changed:
                    raise ReportError(f"{folder}: {len(changed)} of the run's inputs changed since it ran "
                                      f"({changed[0]} first), so give its commit with --commit")
            commit = head_commit(root)
        written, empties = render(args.config, args.runs, commit, args.documents,
                                  {name: TABLES[name] for name in chosen})
    except ReportError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    for path, text in written.items():
        Path(path).write_text(text)
        print(f"results: wrote {path}")
    for empty in empties:
        print(f"results: no figure (open item): {empty}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
