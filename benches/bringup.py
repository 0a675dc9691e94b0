"""The C bring-up code against the model through the register shim, with its register traces."""

import ctypes
import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import params, regmap  # noqa: E402
from model.registers import RegisterBlock  # noqa: E402

LIBRARY = "libpll_bringup.so"
SEED = 1
# a lock budget that the calibration alone outlasts
SHORT_POLLS = 200
TRACE_FORMAT = "pll bring-up trace 1"


class BringupFailed(Exception):
    pass


class Bus(ctypes.Structure):
    READ = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint8)
    WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class Config(ctypes.Structure):
    _fields_ = [("n", ctypes.c_uint32), ("lock_polls", ctypes.c_uint32), ("confirm_polls", ctypes.c_uint32),
                ("overrides", ctypes.c_uint8), ("band", ctypes.c_uint8), ("code", ctypes.c_uint8),
                ("wtrim", ctypes.c_uint8)]


class Report(ctypes.Structure):
    _fields_ = [("polls", ctypes.c_uint32), ("status", ctypes.c_uint8), ("state", ctypes.c_uint8),
                ("band", ctypes.c_uint8), ("code", ctypes.c_uint8), ("wtrim", ctypes.c_uint8)]


def build(folder):
    """Compiles the bring-up code into folder with the Makefile's own rule; returns the library."""
    folder = Path(folder).resolve()
    done = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "bringup", f"BRINGUP_DIR={folder}"],
                          capture_output=True, text=True)
    library = folder / LIBRARY
    if done.returncode != 0 or not library.is_file():
        raise BringupFailed(f"make bringup failed: {(done.stdout + done.stderr).strip()[-500:]}")
    return load(library)


def load(path):
    library = ctypes.CDLL(str(path))
    library.pll_bring_up.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Config), ctypes.POINTER(Report)]
    library.pll_bring_up.restype = ctypes.c_int
    library.pll_config_default.argtypes = [ctypes.POINTER(Config), ctypes.c_uint32]
    library.pll_config_default.restype = None
    library.pll_result_name.argtypes = [ctypes.c_int]
    library.pll_result_name.restype = ctypes.c_char_p
    return library


def call(library, read, write, config):
    """pll_bring_up on the platform's read(address) and write(address, data); returns the result's
    name and the report. An exception in either callback ends the run with that exception."""
    raised = []

    def on_read(_, address):
        if raised:
            return 0xff
        try:
            return read(address)
        except Exception as error:  # noqa: BLE001 (ctypes would drop it)
            raised.append(error)
            return 0xff

    def on_write(_, address, data):
        if raised:
            return
        try:
            write(address, data)
        except Exception as error:  # noqa: BLE001
            raised.append(error)

    bus = Bus(Bus.READ(on_read), Bus.WRITE(on_write), None)
    report = Report()
    result = library.pll_bring_up(ctypes.byref(bus), ctypes.byref(config), ctypes.byref(report))
    if raised:
        raise raised[0]
    return library.pll_result_name(result).decode(), report


@dataclass
class Case:
    name: str
    table: str
    n: int
    expect: str
    lock_polls: int | None = None
    overrides: int = 0
    band: int = 0
    code: int = regmap.FIELDS["OVR_CODE"][4]
    wtrim: int = regmap.FIELDS["OVR_WTRIM"][4]


@dataclass
class Outcome:
    case: Case
    result: str
    report: Report
    cycles: int
    trace: Path
    passed: bool
    detail: str


def run(library, case, folder, seed=SEED):
    """One bring-up on a fresh plant; writes its trace into folder and judges its outcome."""
    block = RegisterBlock(params.load(case.table), seed=seed)
    config = Config()
    library.pll_config_default(ctypes.byref(config), case.n)
    if case.lock_polls is not None:
        config.lock_polls = case.lock_polls
    config.overrides, config.band, config.code, config.wtrim = case.overrides, case.band, case.code, case.wtrim
    result, report = call(library, block.read, block.write, config)

    pins = block.pins
    detail = (f"{result} (expected {case.expect}) after {len(block.trace)} accesses, {report.polls} polls; "
              f"band {report.band}, code {report.code}, window {report.wtrim}, state {report.state}")
    passed = result == case.expect
    if result == "locked":
        shown = (pins.band, pins.code, pins.wtrim, pins.n)
        reported = (report.band, report.code, report.wtrim, case.n)
        if shown != reported or not block.logic.lock:
            passed = False
            detail += f"; the model's pins show band, code, window and N {shown} with LOCK {block.logic.lock}"
    trace = Path(folder) / f"{case.name}.trace"
    write_trace(trace, case, block, result, seed)
    return Outcome(case, result, report, block.cycle - 1, trace, passed, detail)


def table_name(path):
    """A table inside the repository by its path from the root, so a trace reads the same in a clone."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_trace(path, case, block, result, seed):
    lines = [f"# {TRACE_FORMAT}: the C bring-up against the model, written by benches/bringup.py",
             f"table {table_name(case.table)}", f"seed {seed}", f"reset {block.before}", f"n {case.n}",
             f"expect {case.expect}"]
    lines += [f"{cycle} {kind} {address:#04x} {data:#04x}" for cycle, kind, address, data in block.trace]
    lines.append(f"end {result} {block.cycle - 1}")
    Path(path).write_text("\n".join(lines) + "\n")


def flat_table(table, path):
    """A copy of a table with every band's gain about VMID a tenth of its own, so the trim's code
    lands far above CODE_MAX and the calibration fails."""
    data = json.loads(Path(table).read_text())
    vtune = np.asarray(data["vtune_v"])
    middle = int(np.argmin(np.abs(vtune - data["vdd_v"] / 2)))
    bands = np.asarray(data["band_hz"])
    data["band_hz"] = (bands[:, [middle]] + 0.1 * (bands - bands[:, [middle]])).tolist()
    data["generator"] = f"benches/bringup.py from {table}: every band's gain a tenth"
    Path(path).write_text(json.dumps(data))
    return str(path)


def corner_cases(table, folder):
    """Every N from N_MIN to N_MAX, which must lock, and the cases the code must report: N one
    past either end, a table whose trim code lies out of range, and a lock budget too short."""
    cases = [Case(f"n{n}", str(table), n, "locked") for n in range(regmap.N_MIN, regmap.N_MAX + 1)]
    flat = flat_table(table, Path(folder) / "flat.json")
    cases += [Case(f"n{regmap.N_MAX + 1}_refused", str(table), regmap.N_MAX + 1, "n_refused"),
              Case(f"n{regmap.N_MIN - 1}_refused", str(table), regmap.N_MIN - 1, "n_refused"),
              Case("trim_out_of_range", flat, 16, "cal_failed"),
              Case("short_budget", str(table), 16, "timeout", lock_polls=SHORT_POLLS)]
    return cases


def run_cases(library, cases, folder, log=sys.stderr):
    """Runs every case; returns the outcomes, each printed as it ends."""
    outcomes = []
    for case in cases:
        outcome = run(library, case, folder)
        print(f"bring-up {case.name}: {'PASS' if outcome.passed else 'FAIL'} {outcome.detail}", file=log, flush=True)
        outcomes.append(outcome)
    return outcomes

