"""Flow bench: the logic through OpenROAD-flow-scripts (flow/flow.tcl), and the routed design's checks.

Prints route_violations and the worst of setup and hold slack at the slow and the fast corner in
ns, then the setup and hold slack apart, the cell count and the area. Exits non-zero when the flow
fails or its check report is missing or can't be read.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
from measure import MeasurementError  # noqa: E402
from measure.flow import flow_figures  # noqa: E402
from spicerun import cpu_minutes  # noqa: E402

FLOW_MINUTES = 40
REPORT = Path("reports/asap7/pll_ctrl/base/6_flow_checks.rpt")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"

    start = time.monotonic()
    run = subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl"), str(work)], cwd=ROOT,
                         capture_output=True, text=True, timeout=FLOW_MINUTES * 60)
    print(run.stdout + run.stderr, file=sys.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"flow.tcl exited with {run.returncode}")

    figures = flow_figures((work / REPORT).read_text())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"flow_wall_minutes = {(time.monotonic() - start) / 60:.4g}", flush=True)
    print(f"bench_cpu_minutes = {cpu_minutes():.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
