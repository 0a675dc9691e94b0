"""Logic bench: the cocotb bench around the model's plant at every corner's table, the reset test,
and the bring-up code's register traces replayed on the RTL.

Prints failures (failed checks of the cocotb bench), reset_unknowns (output bits that were x
or z after reset) and replay_mismatches (reads of the replay that differ from the model's).
Exits non-zero when a tool, a table, a build or a run fails.
"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

# the simulator's Python takes this process's path, so logic_tb and the model are found there
ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
from measure import MeasurementError  # noqa: E402
from measure.logic import bench_failures, reset_unknowns  # noqa: E402
from measure.replay import compare, parse_trace, replay_results  # noqa: E402
import bringup  # noqa: E402
from spicerun import cpu_minutes  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TOOLS = ("iverilog", "vvp")
RESET_MINUTES = 2
BENCH_MINUTES = 20


class BenchFailed(Exception):
    pass


def sources():
    lines = (ROOT / "rtl" / "sources.f").read_text().split()
    return [ROOT / line for line in lines]


def tables():
    """The committed corner tables, which the blocks bench writes."""
    found = {corner: ROOT / "model" / "tables" / f"{corner}.json" for corner in CORNERS}
    missing = [str(path.relative_to(ROOT)) for path in found.values() if not path.is_file()]
    if missing:
        raise BenchFailed(f"no corner table: {', '.join(missing)}")
    return {corner: str(path) for corner, path in found.items()}


def reset_test(folder):
    binary = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                            *map(str, sources()), str(ROOT / "benches" / "logic_reset.sv")],
                           capture_output=True, text=True, cwd=ROOT, timeout=RESET_MINUTES * 60)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchFailed(f"reset test: iverilog failed or warned:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder,
                         timeout=RESET_MINUTES * 60)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchFailed(f"reset test: vvp exited with {run.returncode}")
    print(run.stdout, file=sys.stderr)
    return reset_unknowns(run.stdout)


def cocotb_bench(folder, corner_tables):
    from cocotb_tools.runner import get_runner

    results = folder / "checks.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                 timescale=("1ns", "1ps"), build_args=["-Wall", "-Wno-timescale"], always=True,
                 log_file=folder / "cocotb_build.log")
    env = {
        "LOGIC_RESULTS": str(results),
        "LOGIC_TABLES": json.dumps(corner_tables),
    }
    runner.test(test_module="logic_tb", hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                test_dir=folder, extra_env=env, log_file=folder / "cocotb.log", seed=1)
    if not results.is_file():
        raise BenchFailed("cocotb bench: no results (see cocotb.log)")
    failures, checks = bench_failures(results.read_text())
    for check in checks:
        print(f"# {'PASS' if check['passed'] else 'FAIL'} {check['name']}: {check['detail']}", file=sys.stderr)
    return failures


def bringup_cases(folder):
    """The bring-up's own cases on the committed tables: a few N that lock, the N the register
    refuses, a trim code out of range, a lock budget too short, and every override at the values
    that the N = 16 run calibrated."""
    typical, fast = tables()["tt"], tables()["ff"]
    cases = [bringup.Case(f"tt_n{n}", typical, n, "locked") for n in (16, 12, 24)]
    cases.append(bringup.Case("ff_n16", fast, 16, "locked"))
    cases += [case for case in bringup.corner_cases(typical, folder) if case.expect != "locked"]
    return cases


def shim_run(folder):
    """The bring-up against the model; returns its traces. A case that ends otherwise than
    expected ends the bench, since its trace is then not the case it stands for."""
    library = bringup.build(folder)
    outcomes = bringup.run_cases(library, bringup_cases(folder), folder)
    first = outcomes[0]
    if first.passed:
        override = bringup.Case("tt_n16_overrides", first.case.table, 16, "locked", overrides=0x7,
                                band=first.report.band, code=first.report.code, wtrim=first.report.wtrim)
        outcomes += bringup.run_cases(library, [override], folder)
    failed = [outcome.case.name for outcome in outcomes if not outcome.passed]
    if failed:
        raise BenchFailed(f"bring-up against the model: {', '.join(failed)} ended otherwise than expected")
    return [outcome.trace for outcome in outcomes]


def replay_bench(folder, traces):
    """The traces replayed on the RTL; returns the count of reads that differ from the model's."""
    from cocotb_tools.runner import get_runner

    results = folder / "replay.json"
    results.unlink(missing_ok=True)
    parsed = {str(path): parse_trace(Path(path).read_text(), str(path)) for path in traces}
    runner = get_runner("icarus")
    runner.test(test_module="replay_tb", hdl_toplevel="pll_ctrl", hdl_toplevel_lang="verilog", build_dir=folder / "sim_build",
                test_dir=folder, extra_env={"REPLAY_RESULTS": str(results), "REPLAY_TRACES": json.dumps(list(parsed))},
                log_file=folder / "replay.log", seed=1)
    if not results.is_file():
        raise BenchFailed("replay: no results (see replay.log)")
    observed = replay_results(results.read_text())
    if set(observed) != set(parsed):
        raise BenchFailed(f"replay: {len(observed)} traces replayed of {len(parsed)}")
    mismatches = 0
    for path, trace in parsed.items():
        found = compare(trace, observed[path])
        print(f"# replay {Path(path).name}: {len(trace.reads)} reads, {len(found)} differ", file=sys.stderr)
        for mismatch in found:
            print(f"# replay {Path(path).name}: {mismatch}", file=sys.stderr)
        mismatches += len(found)
    return mismatches


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchFailed(f"not on PATH: {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    unknowns = reset_test(folder)
    print(f"reset_unknowns = {unknowns}", flush=True)

    failures = cocotb_bench(folder, tables())
    print(f"failures = {failures}", flush=True)

    shim = folder / "bringup"
    shim.mkdir(exist_ok=True)
    mismatches = replay_bench(folder, shim_run(shim))
    print(f"replay_mismatches = {mismatches}", flush=True)
    print(f"bench_cpu_minutes = {cpu_minutes():.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchFailed, bringup.BringupFailed, MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
