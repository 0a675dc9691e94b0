import json
from pathlib import Path

import numpy as np
import pytest

from model import params

CASE = Path(__file__).resolve().parent / "cases" / "model_table.json"


def written(tmp_path, change):
    data = json.loads(CASE.read_text())
    change(data)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    return path


def test_load_reads_the_made_up_table():
    table = params.load(CASE)
    assert table.band_hz.shape == (16, 7)
    assert table.level(0) == pytest.approx(0.175)
    assert table.level(3) == pytest.approx(0.525)
    assert table.frequency(0, 0.35) == pytest.approx(6.5e9)
    assert table.window(40) == pytest.approx((-19e-12, 19e-12))


def test_load_names_a_missing_field(tmp_path):
    path = written(tmp_path, lambda data: data.pop("c2_f"))
    with pytest.raises(ValueError, match="c2_f"):
        params.load(path)
    path = written(tmp_path, lambda data: data["noise"].pop("vi_a2_hz"))
    with pytest.raises(ValueError, match="noise.vi_a2_hz"):
        params.load(path)


def test_load_names_a_band_row_of_the_wrong_length(tmp_path):
    path = written(tmp_path, lambda data: data["band_hz"][3].pop())
    with pytest.raises(ValueError, match=r"band_hz\[3\]"):
        params.load(path)
    path = written(tmp_path, lambda data: data["band_hz"].pop())
    with pytest.raises(ValueError, match="band_hz"):
        params.load(path)


def test_load_names_a_value_that_is_not_finite(tmp_path):
    path = written(tmp_path, lambda data: data["band_hz"][5].__setitem__(2, float("nan")))
    with pytest.raises(ValueError, match=r"band_hz\[5\]\[2\]"):
        params.load(path)
    path = written(tmp_path, lambda data: data.__setitem__("iu_a", float("inf")))
    with pytest.raises(ValueError, match="iu_a"):
        params.load(path)
    path = written(tmp_path, lambda data: data["noise"].__setitem__("ring_hz_per_a", None))
    with pytest.raises(ValueError, match="ring_hz_per_a"):
        params.load(path)


def test_load_fails_on_a_file_that_is_not_a_table(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "vdd_v": 0.7')
    with pytest.raises(ValueError):
        params.load(path)
    with pytest.raises(ValueError):
        params.load(tmp_path / "absent.json")


def test_pump_gain_is_the_smaller_of_up_and_down():
    table = params.load(CASE)
    assert table.pump_gain(0.175) == pytest.approx(0.83e-6)
    assert table.pump_gain(0.525) == pytest.approx(0.87e-6)
    assert table.pump_gain(0.35) == pytest.approx(0.885e-6)

    # UP and DN cross between VMID and VHI: DN below, then UP
    assert table.pump_gain(0.4) == pytest.approx(min(0.915 - 0.045 * 0.05 / 0.175, 0.885 + 0.045 * 0.05 / 0.175) * 1e-6)
    assert table.pump_gain(0.45) == pytest.approx((0.915 - 0.045 * 0.1 / 0.175) * 1e-6)
    assert table.pump_gain([0.175, 0.525]) == pytest.approx([0.83e-6, 0.87e-6])


@pytest.mark.parametrize("name", ["pump_levels_v", "iu_up_a", "iu_dn_a"])
def test_load_refuses_a_table_without_the_pump_sides(tmp_path, name):
    path = written(tmp_path, lambda data: data.pop(name))
    with pytest.raises(ValueError, match=name):
        params.load(path)


def test_load_names_a_pump_side_of_the_wrong_length(tmp_path):
    path = written(tmp_path, lambda data: data["iu_dn_a"].pop())
    with pytest.raises(ValueError, match="iu_dn_a"):
        params.load(path)


def loop_table(data, band=8):
    data["bands"] = [band]
    data["band_hz"] = [data["band_hz"][band]]
    for name in params.LOOP_OPTIONAL:
        data.pop(name)


def test_loop_table_holds_its_band_alone(tmp_path):
    full = params.load(CASE)
    table = params.load(written(tmp_path, loop_table))
    assert table.bands == (8,)
    assert table.frequency(8, 0.3) == pytest.approx(full.frequency(8, 0.3))
    assert table.gains(8) == pytest.approx(full.gains(8))
    with pytest.raises(ValueError, match="band 7"):
        table.frequency(7, 0.3)
    for name in params.LOOP_OPTIONAL:
        with pytest.raises(ValueError, match=name):
            getattr(table, name)


def test_loop_table_runs_the_step_response(tmp_path):
    from model import loop

    full = loop.step_response(params.load(CASE), band=8, code=24)
    table = params.load(written(tmp_path, loop_table))
    assert loop.step_response(table, band=8, code=24) == pytest.approx(full, abs=1e-18)

    # the band search needs every band
    with pytest.raises(ValueError, match="band_hz"):
        loop.step_response(table)


@pytest.mark.parametrize("bands", [[16], [3, 3], [], "8", [8, 9]])
def test_load_refuses_bad_bands_of_a_loop_table(tmp_path, bands):
    def change(data):
        loop_table(data)
        data["bands"] = bands
    with pytest.raises(ValueError, match="band"):
        params.load(written(tmp_path, change))


def test_gain_follows_a_cubic_tuning_curve_between_its_points(tmp_path):
    data = json.loads(CASE.read_text())
    vtune = np.array(data["vtune_v"])
    middle = vtune[len(vtune) // 2]

    def curve(v):
        return 4e9 + 5e9 * (v - middle) - 8e9 * (v - middle) ** 2 - 40e9 * (v - middle) ** 3

    def slope(v):
        return 5e9 - 16e9 * (v - middle) - 120e9 * (v - middle) ** 2

    data["band_hz"][5] = curve(vtune).tolist()
    path = tmp_path / "cubic.json"
    path.write_text(json.dumps(data))
    table = params.load(path)
    for v in (middle, middle - 0.06, middle + 0.07, vtune[0] + 0.01):
        assert table.gain(5, v) == pytest.approx(slope(v), rel=5e-3)
        assert table.frequency(5, v) == pytest.approx(curve(v), rel=1e-6)
    # beyond the last point the curve runs on along its end slope
    assert table.frequency(5, vtune[-1] + 0.01) == pytest.approx(curve(vtune[-1]) + 0.01 * slope(vtune[-1]), rel=1e-6)
