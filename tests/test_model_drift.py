import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import drift, loop, params
from tests.test_model_params import CASE

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURE = ROOT / "model" / "tables" / "temperature"


def straight_table(tmp_path, band=5, at_vmid=4.1e9, slope=2e9):
    """The made-up table (25 C, VDD 0.7 V) with one band straight through at_vmid at VMID."""
    data = json.loads(CASE.read_text())
    vtune = np.array(data["vtune_v"])
    data["band_hz"][band] = (at_vmid + slope * (vtune - 0.5 * data["vdd_v"])).tolist()
    path = tmp_path / "straight.json"
    path.write_text(json.dumps(data))
    return params.load(path)


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (0.5, 0.5), (0.8, 0.2)])
def test_warm_up_runs_to_vlo_and_cool_down_to_vhi(tmp_path, monkeypatch, low, high):
    # 3.75 GHz at VLO and 4.45 GHz at VHI against 4.0 GHz, calibrated at 25 C
    monkeypatch.setattr(drift, "EXPONENT_VLO", low)
    monkeypatch.setattr(drift, "EXPONENT_VHI", high)
    table = straight_table(tmp_path)
    item = drift.case(table, 16, 5, 30)
    assert item.vtune_v == pytest.approx(0.30, abs=1e-9)
    assert item.warm_k == pytest.approx(298.15 * ((4.0 / 3.75) ** (1 / low) - 1), rel=1e-9)
    assert item.cool_k == pytest.approx(298.15 * (1 - (4.0 / 4.45) ** (1 / high)), rel=1e-9)


def test_the_exponent_runs_from_vlo_to_vhi(tmp_path):
    table = straight_table(tmp_path)
    assert drift.exponent(table, table.level(0)) == pytest.approx(drift.EXPONENT_VLO, abs=1e-12)
    assert drift.exponent(table, table.level(2)) == pytest.approx(drift.EXPONENT_VHI, abs=1e-12)
    assert drift.exponent(table, table.level(1)) == pytest.approx((drift.EXPONENT_VLO + drift.EXPONENT_VHI) / 2)
    assert drift.exponent(table, 0.0) == drift.EXPONENT_VLO


def test_the_drifted_ring_reaches_the_target_at_the_edge(tmp_path):
    table = straight_table(tmp_path)
    item = drift.case(table, 16, 5, 30)
    calibrated = table.temp_c + drift.KELVIN
    assert drift.frequency(table, 5, table.level(0), calibrated + item.warm_k) == pytest.approx(4.0e9, rel=1e-12)
    assert drift.frequency(table, 5, table.level(2), calibrated - item.cool_k) == pytest.approx(4.0e9, rel=1e-12)
    # warming speeds the ring
    assert drift.frequency(table, 5, 0.3, calibrated + 10) > table.frequency(5, 0.3)


def test_a_band_that_misses_the_target_fails(tmp_path):
    table = straight_table(tmp_path, at_vmid=4.5e9)
    with pytest.raises(ValueError, match="does not reach 4.0000 GHz"):
        drift.case(table, 16, 5, 30)


def test_absolute_temperatures_must_be_positive(tmp_path):
    with pytest.raises(ValueError):
        drift.scale(straight_table(tmp_path), 0.3, -1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_warm_up_and_cool_down_are_taken_apart(order):
    cases = [drift.Case(16, 5, 30, 0.3, 20.0, 60.0), drift.Case(17, 6, 31, 0.4, 50.0, 10.0)]
    result = drift.Tolerance(cases[::order])
    assert result.least_warm.n == 16 and result.least_cool.n == 17


def test_tolerance_covers_every_calibration_the_logic_can_pick():
    table = params.load(CASE)
    result = drift.tolerance(table)
    picked = [(n, band, code) for n in range(12, 25) for band, code in loop.calibrations(table, n)]
    assert [(item.n, item.band, item.code) for item in result.cases] == picked
    assert all(item.warm_k > 0 and item.cool_k > 0 for item in result.cases)


def heated(tmp_path, table_path, kelvin, low, high):
    """A copy of a table at kelvin, each band scaled as (T/T_cal)^g with g linear from low at VLO
    to high at VHI."""
    data = json.loads(Path(table_path).read_text())
    vtune = np.array(data["vtune_v"])
    share = (vtune - vtune[0]) / (vtune[-1] - vtune[0])
    ratio = kelvin / (data["temp_c"] + drift.KELVIN)
    data["band_hz"] = [(np.array(row) * ratio ** (low + share * (high - low))).tolist() for row in data["band_hz"]]
    data["temp_c"] = kelvin - drift.KELVIN
    path = tmp_path / f"heated_{kelvin:g}.json"
    path.write_text(json.dumps(data))
    return params.load(path)


@pytest.mark.parametrize("kelvin", [398.15, 233.15])
def test_exponents_of_two_tables(tmp_path, kelvin):
    base = params.load(CASE)
    other = heated(tmp_path, CASE, kelvin, 0.7, 0.2)
    assert drift.exponents(base, other) == pytest.approx((0.7, 0.2), rel=1e-6)
    assert drift.exponents(other, base) == pytest.approx((0.7, 0.2), rel=1e-6)


def test_exponents_refuse_tables_that_do_not_pair(tmp_path):
    base = params.load(CASE)
    data = json.loads(CASE.read_text())
    data["corner"] = "ss"
    path = tmp_path / "other.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="corners"):
        drift.exponents(base, params.load(path))
    with pytest.raises(ValueError, match="both tables"):
        drift.exponents(base, base)


# each committed table at the far end of the temperature range, and its corner's own table
PAIRS = {"tt_hot": "tt", "tt_cold": "tt", "ss_cold": "ss", "ff_hot": "ff"}


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_the_temperature_law_covers_the_measured_tables(name):
    base = params.load(ROOT / "model" / "tables" / f"{PAIRS[name]}.json")
    other = params.load(TEMPERATURE / f"{name}.json")
    low, high = drift.exponents(base, other)
    assert abs(other.temp_c - base.temp_c) >= 65
    assert 0.5 < low <= drift.EXPONENT_VLO < low + 0.15
    assert 0.1 < high <= drift.EXPONENT_VHI < high + 0.15


def test_between_runs_through_both_tables(tmp_path):
    base = params.load(CASE)
    other = heated(tmp_path, CASE, 398.15, 0.7, 0.2)
    assert drift.between(base, other, 298.15).band_hz == pytest.approx(base.band_hz, rel=1e-12)
    assert drift.between(base, other, 398.15).band_hz == pytest.approx(other.band_hz, rel=1e-12)
    middle = math.sqrt(298.15 * 398.15)
    assert drift.between(base, other, middle).band_hz == pytest.approx(np.sqrt(base.band_hz * other.band_hz), rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        drift.between(base, other, 410.0)


def test_bandwidth_after_follows_vctrl_down_when_warm(tmp_path):
    base = params.load(CASE)
    other = heated(tmp_path, CASE, 398.15, 0.7, 0.2)
    still = drift.bandwidth_after(base, other, 0.0, ns=[16])
    warm = drift.bandwidth_after(base, other, 20.0, ns=[16])
    for row in still.rows:
        icp = row.code * base.pump_gain(row.vtune_v) * row.spread
        assert row.vtune_v == pytest.approx(base.vtune_at(row.band, 4e9), abs=1e-9)
        assert (row.bandwidth_hz, row.peaking_db) == pytest.approx(
            loop.sampled_response(icp, base.gain(row.band, row.vtune_v), 16, loop.LoopFilter.of(base), base.t_ref))
    assert len(warm.rows) == len(still.rows) and not warm.lost
    assert all(after.vtune_v < before.vtune_v for before, after in zip(still.rows, warm.rows))


@pytest.mark.parametrize("kelvin", [600.0, 150.0])
def test_first_loss_of_a_table_that_follows_the_law_is_the_law_s_tolerance(tmp_path, monkeypatch, kelvin):
    monkeypatch.setattr(drift, "EXPONENT_VLO", 0.7)
    monkeypatch.setattr(drift, "EXPONENT_VHI", 0.3)
    base = params.load(CASE)
    other = heated(tmp_path, CASE, kelvin, 0.7, 0.3)
    tolerance = drift.tolerance(base)
    expected = tolerance.least_warm.warm_k if kelvin > 298.15 else tolerance.least_cool.cool_k
    assert drift.first_loss(base, other) == math.ceil(expected)
    after = drift.bandwidth_after(base, other, math.ceil(expected))
    assert after.lost and (tolerance.least_warm if kelvin > 298.15 else tolerance.least_cool).n in {n for n, _, _ in after.lost}


def test_main_prints_each_step_and_the_first_loss(tmp_path, capsys):
    other = tmp_path / "hot.json"
    heated(tmp_path, CASE, 398.15, 0.7, 0.2)
    (tmp_path / "heated_398.15.json").rename(other)
    assert drift.main([str(CASE), str(other), "--step", "50"]) == 0
    out = capsys.readouterr().out
    assert out.count("model.drift: 0 K") == 1 and "model.drift: 100 K" in out
    assert "the first case reaches VLO or VHI after" in out or "no case reaches" in out
