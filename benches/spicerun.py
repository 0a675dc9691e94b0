"""ngspice runs for the project's command benches.

A bench script is started by signoff with SIGNOFF_HEADER (models, corner, parameters),
SIGNOFF_NETLIST (the leaf schematics) and SIGNOFF_DIR (its own run folder) set. Every deck it
writes includes both, so the figures it prints are this circuit's at this corner.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# ngspice can end a run early and still exit 0, so the log is read line by line
FATAL = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|not a valid .* line|undefined parameter|unable to open|too (few|many) parameters|"
    r"unknown subckt|could not find|singular matrix|gmin stepping failed|source stepping failed",
    re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!|^\s*Error: measure\s+(\S+)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
DONE = "bench_run_complete"

# threshold mismatch of one fin, 1 sigma; it falls as one over the root of the fin count
SIGMA_ONE_FIN = 0.012


class SimulationFailed(RuntimeError):
    """A run that can't give its figures: the bench must exit non-zero."""


def mismatched(text, seed):
    """The netlist with every transistor's threshold shifted by a seeded draw."""
    if seed is None:
        return text
    rng = np.random.default_rng(seed)
    lines = []
    for line in text.split("\n"):
        if re.match(r"^N\S*\s", line) and (fins := re.search(r"\bnfin=(\d+)", line)):
            shift = rng.normal(0.0, SIGMA_ONE_FIN / math.sqrt(int(fins[1])))
            line = f"{line} delvtrand={shift:.6g}"
        lines.append(line)
    return "\n".join(lines)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SimulationFailed(f"SIGNOFF_{name} is not set: run the bench through signoff")
    return value


def corner():
    """The corner's name, process, supply, temperature and parameters as signoff gives them."""
    params = {key[8:].lower(): value for key, value in os.environ.items()
              if key.startswith("SIGNOFF_") and key[8:] in ("RSCALE", "CSCALE", "CWIRE")}
    return {"name": setting("CORNER"), "process": setting("PROCESS"), "vdd": float(setting("VDD")),
            "temp": float(setting("TEMP")), **{key: float(value) for key, value in params.items()}}


def folder():
    path = Path(setting("DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def wire_load():
    """The wire-load lines for a run with SIGNOFF_WIREX set, else none.

    signoff's header sets wirex before it includes spice/params.spice, whose own wirex=1 then
    wins (ngspice keeps a parameter's last definition), so the run's value is set once more
    after the header and cw is derived from it again.
    """
    text = os.environ.get("SIGNOFF_WIREX")
    if text is None:
        return []
    try:
        wirex = float(text)
    except ValueError:
        raise SimulationFailed(f"SIGNOFF_WIREX is not a number: {text!r}") from None
    if not math.isfinite(wirex) or wirex <= 0:
        raise SimulationFailed(f"SIGNOFF_WIREX must be a positive number, not {text!r}")
    return [f".param wirex={wirex:g}", ".param cw={cwire*cscale*wirex}"]


def deck(title, body, netlist=None, includes=()):
    """A whole deck: header, wire load, leaf netlist, the project's SPICE above the leaves, then
    the body."""
    lines = [f"* {title}", f'.include "{setting("HEADER")}"', *wire_load(),
             f'.include "{netlist or setting("NETLIST")}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(text, name, where=None, minutes=30):
    """Run a deck in the bench's folder and return its log. Any error raises SimulationFailed.

    The body's control block must end with `echo bench_run_complete`, so a run that ngspice
    cut short is never read as a finished one.
    """
    where = Path(where or folder())
    path = where / f"{name}.sp"
    path.write_text(text)
    log = where / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=where, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{name}: ngspice had not finished after {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationFailed(f"{name}: ngspice exit code {done.returncode}; see {log}")
    if fatal := FATAL.search(output):
        raise SimulationFailed(f"{name}: {fatal.group(0).strip()}; see {log}")
    if failed := FAILED_MEASURE.search(output):
        raise SimulationFailed(f"{name}: measure {failed.group(1) or failed.group(2)} failed; see {log}")
    if DONE not in output:
        raise SimulationFailed(f"{name}: the run stopped before its end; see {log}")
    return output


def run_or_gmin(text, name, where=None, minutes=30):
    """As run, but a deck that skips gmin stepping is run once more with it where its operating
    point failed: source stepping alone fails on some mismatch seeds and corners."""
    try:
        return run(text, name, where, minutes)
    except SimulationFailed:
        log = Path(where or folder()) / f"{name}.log"
        if " gminsteps=0" not in text or "operating point could not be simulated" not in log.read_text():
            raise
        print(f"{name}: operating point failed, run again with gmin stepping", file=sys.stderr)
        return run(text.replace(" gminsteps=0", ""), name, where, minutes)


def values(log):
    """Every 'name = number' line of a log, by lower-case name, last value kept."""
    found = {}
    for name, number in VALUE.findall(log):
        found[name.lower()] = float(number)
    return found


def need(found, *names):
    """The named values, each a finite number, or SimulationFailed."""
    result = []
    for name in names:
        value = found.get(name.lower())
        if value is None or not math.isfinite(value):
            raise SimulationFailed(f"the run printed no value for {name}")
        result.append(value)
    return result


def report(name, value, digits=6):
    """Print one figure the way signoff reads it."""
    if not math.isfinite(value):
        raise SimulationFailed(f"figure {name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_minutes():
    """User and system CPU of this bench and of every run it waited for, ngspice included."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(function):
    """Run a bench's main and print its CPU minutes; a failed simulation or measurement ends the
    bench with exit code 1."""
    from measure import MeasurementError

    try:
        function()
    except (SimulationFailed, MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        print(f"bench CPU: {cpu_minutes():.2f} minutes", file=sys.stderr)
        sys.exit(1)
    report("bench_cpu_minutes", cpu_minutes(), 4)
