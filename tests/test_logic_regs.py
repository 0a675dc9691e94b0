import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATED = ("rtl/pll_regs_pkg.sv", "bringup/pll_regs.h", "model/regmap.py")


def generate(table, folder):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    outputs = [folder / Path(name).name for name in GENERATED]
    run = subprocess.run(["tclsh", str(ROOT / "rtl" / "regs.tcl"), str(table), *map(str, outputs)],
                         capture_output=True, text=True)
    return run, outputs


def test_committed_views_match_the_table(tmp_path):
    run, outputs = generate(ROOT / "rtl" / "registers.txt", tmp_path)
    assert run.returncode == 0, run.stderr
    for name, output in zip(GENERATED, outputs):
        assert output.read_text() == (ROOT / name).read_text(), f"{name} is stale: run make regs"


def test_python_map_reads_the_table(tmp_path):
    table = tmp_path / "registers.txt"
    table.write_text("register CTRL 0x0\nfield START 0 1 w1s 0 go\nregister NDIV 0x3\n"
                     "field N 2 5 rw 16 ratio\nconst TRIM_K_NUM 8960 k\nconst TRIM_K_DEN 3 k\n")
    run, outputs = generate(table, tmp_path)
    assert run.returncode == 0, run.stderr
    space = {}
    exec(outputs[2].read_text(), space)
    assert space["ADDRESS"] == {"CTRL": 0, "NDIV": 3}
    assert space["FIELDS"]["N"] == ("NDIV", 2, 5, "rw", 16)
    assert space["TRIM_K"] == pytest.approx(2986.667, abs=1e-3)


@pytest.mark.parametrize("text", [
    "register CTRL 0x0\nregister NDIV 0x0\n",                       # address taken twice
    "register CTRL 0x0\nfield N 4 5 rw 0 ratio\n",                  # field past bit 7
    "register CTRL 0x0\nfield N 0 5 rw 40 ratio\n",                 # reset wider than the field
    "register CTRL 0x0\nfield N 0 5 rx 0 ratio\n",                  # unknown access
    "register CTRL zero\n",                                         # address not a number
    "field N 0 5 rw 0 ratio\n",                                     # field before any register
    "",                                                             # no register
])
def test_broken_table_fails(tmp_path, text):
    table = tmp_path / "registers.txt"
    table.write_text(text)
    run, _ = generate(table, tmp_path)
    assert run.returncode != 0
