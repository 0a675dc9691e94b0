import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import regmap

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "refloss_tb.sv"


def run(tmp_path, **parameters):
    """refloss in Icarus; returns the FBCLK edges at which lost changed, as (level, edge), and
    those at which REF stopped and came back (None where it did not)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    binary = tmp_path / "refloss.vvp"
    overrides = [f"-Prefloss_tb.{name}={value}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *overrides,
                            str(ROOT / "rtl" / "pll_regs_pkg.sv"), str(ROOT / "rtl" / "refloss.sv"), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    out = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True).stdout
    assert "fb_edges" in out, out
    changes = [(int(level), int(edge)) for level, edge in re.findall(r"lost (\d) at fb edge (\d+)", out)]
    stopped, back = (re.search(rf"ref {event} at fb edge (\d+)", out) for event in ("stopped", "back"))
    return changes, stopped and int(stopped.group(1)), back and int(back.group(1))


def test_ref_stopped_is_lost_after_ref_loss_edges_and_the_sync(tmp_path):
    # FB on at 1.25 REF periods, its edges clear of REF's
    changes, stopped, _ = run(tmp_path, REF_EDGES=100, FB_HALF=2.5, FB_DELAY=0.7, FB_EDGES=140)
    assert changes == [(1, stopped + regmap.REF_LOSS_EDGES + 2)]


def test_ref_back_clears_the_loss_within_three_edges(tmp_path):
    changes, stopped, back = run(tmp_path, REF_EDGES=100, REF_PAUSE=200.0, FB_HALF=2.5, FB_DELAY=0.7, FB_EDGES=200)
    assert [level for level, _ in changes] == [1, 0]
    assert changes[0][1] == stopped + regmap.REF_LOSS_EDGES + 2 and back < changes[1][1] <= back + 3


@pytest.mark.parametrize("fb_half, delay", [(2.0, 0.0), (2.0, 0.5), (1.8, 0.3), (4.0, 0.5), (4.0, 0.0), (12.0, 0.7)])
def test_running_ref_is_never_lost(tmp_path, fb_half, delay):
    # FB at REF's rate (edges together too), faster, and at a half and a sixth of REF's rate
    changes, stopped, _ = run(tmp_path, REF_EDGES=2000, FB_HALF=fb_half, FB_DELAY=delay, FB_EDGES=int(1400 / fb_half))
    assert changes == [] and stopped is None


@pytest.mark.parametrize("bits, fb_half, lost", [(1, 4.0, True), (3, 4.0, False), (3, 16.0, True)])
def test_aliasing_of_the_ref_count(tmp_path, bits, fb_half, lost):
    # The reason for the Gray count: a toggling bit sampled at half REF's rate never changes.
    # With three bits the first rate that aliases is an eighth of REF's.
    changes, _, _ = run(tmp_path, BITS=bits, REF_EDGES=2000, FB_HALF=fb_half, FB_DELAY=0.5, FB_EDGES=int(800 / fb_half))
    assert bool(changes) == lost
