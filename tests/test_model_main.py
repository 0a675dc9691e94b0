import json

import pytest

from model import drift, loop, params
from model.__main__ import main
from tests.test_model_params import CASE


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_main_prints_every_figure(capsys, tmp_path):
    png = tmp_path / "noise.png"
    assert main([str(CASE), "--png", str(png)]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert set(found) == {"bw_min_mhz", "bw_max_mhz", "peaking_db", "drift_warm_k", "drift_cool_k", "jitter_rms_ps",
                          "lock_time_us", "false_lol_events"}
    assert found["false_lol_events"] == 0
    assert out.count("model: false loss of lock, ") == 8
    result = loop.sweep(params.load(CASE))
    assert found["bw_min_mhz"] == pytest.approx(result.bw_min_hz / 1e6, rel=1e-4)
    assert found["bw_max_mhz"] == pytest.approx(result.bw_max_hz / 1e6, rel=1e-4)
    assert found["peaking_db"] == pytest.approx(result.peaking_db, rel=1e-3)
    assert 5 < found["bw_min_mhz"] < found["bw_max_mhz"] < 15
    slowest = result.slowest
    assert (f"least bandwidth at N {slowest.n}, band {slowest.band}, code {slowest.code}, "
            f"VTUNE {slowest.vtune_v:.4f} V, Icp {slowest.spread:.2f} of nominal") in out
    assert png.stat().st_size > 0
    tolerance = drift.tolerance(params.load(CASE))
    assert found["drift_warm_k"] == pytest.approx(tolerance.least_warm.warm_k, rel=1e-3)
    assert found["drift_cool_k"] == pytest.approx(tolerance.least_cool.cool_k, rel=1e-3)
    assert f"model: least warm-up at N {tolerance.least_warm.n}, band {tolerance.least_warm.band}" in out


def test_main_leaves_out_what_a_failed_calibration_stops(capsys, tmp_path):
    # bands 30% slow: no band reaches 5.75 GHz, so N = 23 and 24 cannot calibrate
    data = json.loads(CASE.read_text())
    data["band_hz"] = [[0.7 * f for f in row] for row in data["band_hz"]]
    path = tmp_path / "slow.json"
    path.write_text(json.dumps(data))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert "bw_min_mhz" not in found and "peaking_db" not in found and "drift_warm_k" not in found
    assert "jitter_rms_ps" in found
    assert found["lock_time_us"] == 12
    assert "calibration fails at N 23" in captured.err


def test_main_fails_on_a_garbled_table(capsys, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:500])
    assert main([str(path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_step_option_prints_the_step_figures_alone(capsys):
    assert main([str(CASE), "--step", "--band", "8", "--code", "24"]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert set(found) == {"step_overshoot_pct", "step_settling_ns"}
    assert 0 < found["step_overshoot_pct"] < 40
    assert all(line.count(" = ") == 1 for line in out.splitlines() if " = " in line)
