import json
from pathlib import Path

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
