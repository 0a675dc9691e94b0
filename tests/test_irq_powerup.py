import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [str(ROOT / line) for line in (ROOT / "rtl" / "sources.f").read_text().split()]
BENCH = ROOT / "tests" / "cases" / "irq_powerup_tb.sv"


def irq_changes(tmp_path, ref_delay, power_up):
    """irq's levels, in order, from rst_n's fall with REF starting ref_delay ns after its rise, and
    the times at which the REF-loss synchroniser and its mask rise."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    binary = tmp_path / "irq.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                            f"-Pirq_powerup_tb.REF_DELAY={ref_delay}", f"-Pirq_powerup_tb.POWER_UP={power_up}",
                            *SOURCES, str(BENCH)], capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    out = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True).stdout
    assert re.search(r"done, irq [01xz]", out), out
    rises = {name: [int(time) for time in re.findall(rf"{name} at (\d+)", out)] for name in ("present", "heeded")}
    return re.findall(r"irq ([01xz]) at", out), rises


@pytest.mark.parametrize("power_up", [0, 1])
@pytest.mark.parametrize("ref_delay", [0.3, 3.0, 17.0])
def test_irq_stays_low_when_ref_starts_after_reset(tmp_path, ref_delay, power_up):
    levels, rises = irq_changes(tmp_path, ref_delay, power_up)
    assert levels == ["0"]
    # the mask rises a REF cycle after the synchroniser, never on the same edge
    assert len(rises["present"]) == 1 and len(rises["heeded"]) == 1
    assert rises["heeded"][0] - rises["present"][0] == 4000
