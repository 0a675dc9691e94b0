import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [str(ROOT / line) for line in (ROOT / "rtl" / "sources.f").read_text().split()]


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")
    return name


def test_icarus_compiles_without_warnings(tmp_path):
    run = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(tmp_path / "rtl.vvp"),
                          *SOURCES], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr.strip(), run.stderr


def test_verilator_lint_is_clean():
    # the package's fields are there for every reader, so unused ones are not warned about
    run = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDPARAM",
                          "--top-module", "pll_ctrl", *SOURCES], capture_output=True, text=True)
    assert run.returncode == 0 and "%Warning" not in run.stderr, run.stderr


def test_yosys_synthesises_with_slang():
    script = f"read_slang {' '.join(SOURCES)} --top pll_ctrl; synth -top pll_ctrl; check -assert"
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
