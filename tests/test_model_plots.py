import json

import numpy as np
import pytest

from model import control, params, plots
from tests.test_model_params import CASE


@pytest.mark.parametrize("generator, expected", [
    ("benches/blocks.py through signoff sim signoff/pll.toml blocks --corner ss at commit 9521397; make tables",
     "blocks bench at ss, commit 9521397"),
    ("benches/blocks.py through signoff sim signoff/pll.toml blocks --corner tt at bf41697 with uncommitted changes",
     "blocks bench at tt, commit bf41697"),
])
def test_table_run_reads_the_generator(tmp_path, generator, expected):
    data = json.loads(CASE.read_text())
    data["generator"] = generator
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    assert plots.table_run(params.load(path)) == expected


def test_table_run_refuses_a_generator_without_a_commit(tmp_path):
    data = json.loads(CASE.read_text())
    data["generator"] = "typed in"
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="names no corner and commit"):
        plots.table_run(params.load(path))


def test_bring_up_trace_follows_the_sequence():
    table = params.load(CASE)
    trace = plots.bring_up_trace(table)
    order = [trace.marks[step] for step in ("bias", "ring", "band", "trim", "close", "closed")]
    assert order == sorted(order) and order[-1] < trace.lock_s
    assert trace.lock_s == pytest.approx(control.bring_up(table, 16, plots.LIMIT).lock_cycles * table.t_ref)

    # the trim's two forced levels, then VCTRL near 4.0 GHz at the end
    trimming = (trace.time_s >= trace.marks["trim"]) & (trace.time_s < trace.marks["close"])
    assert {round(v, 6) for v in trace.vtune_v[trimming]} == {round(table.level(level), 6) for level in (0, 2)}
    assert trace.ring_hz[-1] == pytest.approx(16 * table.f_ref_hz, rel=2e-3)
    assert np.all(np.isnan(trace.error_s[trace.time_s < trace.marks["closed"] - table.t_ref]))


def test_main_writes_small_pngs(tmp_path, capsys):
    data = json.loads(CASE.read_text())
    data["generator"] = "benches/blocks.py through signoff sim signoff/pll.toml blocks --corner tt at commit 0123abc"
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    assert plots.main([str(tmp_path), str(path)]) == 0
    corner = data["corner"]
    for name in (f"lock_{corner}.png", f"noise_{corner}.png"):
        size = (tmp_path / name).stat().st_size
        assert 10_000 < size < 120_000
    assert "lock at N 16 after" in capsys.readouterr().out


def test_main_fails_on_a_missing_table(tmp_path):
    with pytest.raises(ValueError):
        plots.main([str(tmp_path), str(tmp_path / "none.json")])
