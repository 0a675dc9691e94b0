import json
import shutil
from pathlib import Path

import pytest

from model import control, params
from model.plant import Controls, Plant

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "model" / "tables" / "tt.json"
PINS = ("EN_BIAS", "EN_RING", "PRE", "CAL", "S", "RSTN", "B", "T", "W", "WR", "N", "EN_REPLICA", "lock")
CYCLES = 2000
# after LOCK, through the first recount of the window, with the replica slowed so that it moves
AFTER = control.RECOUNT_CYCLES + 2 * (control.WINDOW_WAIT + control.WCYCLES + control.COUNT_LATENCY) + 40
SCALE = 0.97


def rtl_trace(folder, table, monkeypatch):
    """pll_ctrl's pins from its first cycle out of reset to LOCK and AFTER cycles on, on Icarus
    around the plant, and the plant's cycles before that."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    from cocotb_tools.runner import get_runner

    sources = [ROOT / line for line in (ROOT / "rtl" / "sources.f").read_text().split()]
    out = folder / "trace.json"
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                 build_args=["-Wall", "-Wno-timescale"], always=True, log_file=folder / "build.log")
    # the simulator's Python takes this process's path
    for folder_on_path in ("tests", "benches"):
        monkeypatch.syspath_prepend(str(ROOT / folder_on_path))
    runner.test(test_module="rtl_trace", hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build", test_dir=folder,
                extra_env={"TRACE_OUT": str(out), "TRACE_TABLE": str(table), "TRACE_CYCLES": str(CYCLES + AFTER),
                           "TRACE_AFTER": str(AFTER), "TRACE_SCALE": str(SCALE)},
                log_file=folder / "cocotb.log", seed=1)
    if not out.is_file():
        pytest.fail(f"the RTL trace wrote nothing (see {folder / 'cocotb.log'})")
    return json.loads(out.read_text())


def model_trace(table, before):
    """The model's pins, cycle by cycle, from the same start on a plant of the same seed that
    has run the same cycles in reset, with the replica slowed from the cycle after LOCK."""
    plant = Plant(table, seed=1)
    reset = Controls(pre=True, cal=True, code=control.CODE_RESET, wtrim=control.WTRIM_RESET,
                     wreplica=control.WTRIM_RESET, en_replica=False)
    for _ in range(before):
        plant.cycle(reset)
    logic = control.Logic(control.regmap.FIELDS["N"][4], window=len(table.replica_hz) > 0)
    rows = []
    locked = None
    for cycle in range(1, CYCLES + AFTER + 1):
        ctl = logic.ctl
        rows.append({"cycle": cycle, "EN_BIAS": ctl.en_bias, "EN_RING": ctl.en_ring, "PRE": ctl.pre, "CAL": ctl.cal,
                     "S": ctl.sel, "RSTN": ctl.rstn, "B": ctl.band, "T": ctl.code, "W": ctl.wtrim, "WR": ctl.wreplica,
                     "N": ctl.n, "EN_REPLICA": ctl.en_replica, "lock": logic.lock})
        if locked is None and logic.lock:
            locked = cycle
        if locked is not None and cycle == locked + AFTER:
            break
        logic.clock(plant.cycle(ctl))
        if cycle == locked:
            plant.replica_scale = SCALE
    return rows


def first(rows, pin):
    return next((row["cycle"] for row in rows if row[pin]), None)


def test_model_closes_and_locks_in_the_cycles_of_the_rtl(tmp_path, monkeypatch):
    table = params.load(TABLE)
    trace = rtl_trace(tmp_path, TABLE, monkeypatch)
    rtl = trace["rows"]
    model = model_trace(table, trace["before"])

    assert first(rtl, "RSTN") is not None and first(rtl, "lock") is not None
    assert first(model, "RSTN") == first(rtl, "RSTN")
    assert first(model, "lock") == first(rtl, "lock")
    assert len(model) == len(rtl)
    locked = first(rtl, "lock")
    assert any(row["EN_REPLICA"] for row in rtl[locked:]), "no recount after LOCK"
    assert rtl[-1]["W"] == rtl[locked]["W"] - 1 and rtl[-1]["lock"], "the slowed replica did not move the window"
    for ours, theirs in zip(model, rtl):
        assert {pin: int(ours[pin]) for pin in PINS} == {pin: theirs[pin] for pin in PINS}, f"cycle {theirs['cycle']}"


def test_lock_time_adds_up_from_the_register_package():
    result = control.bring_up(params.load(TABLE), 16, 3000)
    steps = dict(result.steps())
    assert result.locked
    assert sum(steps.values()) == result.lock_cycles == result.cycles + control.RESET_SYNC
    reg = control.regmap
    count = reg.SETTLE_WAIT + reg.COUNT_LATENCY
    assert steps["band search"] in (5 * (count + reg.BAND_CYCLES), 6 * (count + reg.BAND_CYCLES))
    assert steps["pump trim"] == 2 * (count + reg.TRIM_CYCLES) + reg.TRIM_DIVIDE_CYCLES
    assert steps["lock run"] == reg.LOCK_CYCLES and steps["INWIN sync"] == reg.INWIN_LATENCY
