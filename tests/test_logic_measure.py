from pathlib import Path

import pytest

from measure import MeasurementError
from measure.logic import bench_failures, reset_unknowns

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_reset_has_no_unknowns():
    assert reset_unknowns(case("logic_reset_clean.log")) == 0


def test_unknown_bits_are_counted_once_each():
    assert reset_unknowns(case("logic_reset_unknown.log")) == 2


@pytest.mark.parametrize("name", ["logic_reset_unfinished.log", "logic_reset_miscounted.log",
                                  "logic_reset_garbled.log", "empty.txt"])
def test_broken_reset_log_fails(name):
    with pytest.raises(MeasurementError):
        reset_unknowns(case(name))


def test_failed_checks_are_counted():
    failures, checks = bench_failures(case("logic_checks.json"))
    assert failures == 2
    assert [check["name"] for check in checks if not check["passed"]] == ["tt N=12: code", "too slow: CAL_FAIL"]


@pytest.mark.parametrize("name", ["logic_checks_stopped.json", "logic_checks_garbled.json", "empty.txt",
                                  "logic_reset_clean.log"])
def test_broken_results_fail(name):
    with pytest.raises(MeasurementError):
        bench_failures(case(name))


def test_no_check_fails():
    with pytest.raises(MeasurementError):
        bench_failures('{"complete": true, "checks": []}')


def reset_run(tmp_path, top):
    """The reset test on the RTL with pll_ctrl.sv replaced by the text given."""
    import shutil
    import subprocess

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not on PATH")
    root = Path(__file__).resolve().parent.parent
    (tmp_path / "pll_ctrl.sv").write_text(top)
    files = [str(root / line) for line in (root / "rtl" / "sources.f").read_text().split()
             if not line.endswith("pll_ctrl.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(tmp_path / "reset.vvp"), *files,
                    str(tmp_path / "pll_ctrl.sv"), str(root / "benches" / "logic_reset.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "reset.vvp")], capture_output=True, text=True, check=True)
    return reset_unknowns(run.stdout)


def test_reset_test_of_the_rtl(tmp_path):
    top = (Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl.sv").read_text()
    assert reset_run(tmp_path, top) == 0


def test_reset_test_finds_an_output_left_out_of_reset(tmp_path):
    top = (Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl.sv").read_text()
    line = "      EN_REPLICA <= 1'b0;\n"
    assert line in top
    assert reset_run(tmp_path, top.replace(line, "", 1)) == 1
