import json
import shutil
from pathlib import Path

import pytest

from measure import MeasurementError
from measure.replay import Mismatch, compare, parse_trace, replay_results

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def trace(name):
    path = CASES / name
    return parse_trace(path.read_text(), str(path))


def reads_of(parsed, **changed):
    """The trace's own reads as a replay would return them, with {cycle: value} changed."""
    return [(access.cycle, access.address, changed.get(f"c{access.cycle}", access.data)) for access in parsed.reads]


def test_a_trace_parses_whole():
    parsed = trace("trace_refused.trace")
    assert parsed.header == {"table": "model/tables/tt.json", "seed": 1, "reset": 6, "n": 25, "expect": "n_refused"}
    assert len(parsed.accesses) == 13 and len(parsed.reads) == 6
    assert (parsed.result, parsed.cycles) == ("n_refused", 13)
    assert parsed.accesses[7].cycle == 8 and parsed.accesses[7].kind == "R" and parsed.accesses[7].data == 0x18
    assert parsed.accesses[6].kind == "W" and (parsed.accesses[6].address, parsed.accesses[6].data) == (1, 25)


def test_equal_reads_give_no_mismatch():
    parsed = trace("trace_refused.trace")
    assert compare(parsed, reads_of(parsed)) == []


def test_a_wrong_read_is_caught_with_its_cycle_address_and_values():
    parsed = trace("trace_refused.trace")
    found = compare(parsed, reads_of(parsed, c8=0x08, c12=None))
    assert found == [Mismatch(8, 0x02, 0x18, 0x08), Mismatch(12, 0x04, 0x20, None)]
    assert str(found[0]) == "cycle 8, address 0x02: model 0x18, RTL 0x08"
    assert str(found[1]) == "cycle 12, address 0x04: model 0x20, RTL x"


@pytest.mark.parametrize("name, message", [
    ("trace_garbled.trace", "unreadable line"),
    ("trace_unended.trace", "ended early"),
    ("trace_no_table.trace", "no table"),
    ("trace_backwards.trace", "does not follow"),
    ("empty.txt", "no register access"),
])
def test_a_broken_trace_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        trace(name)


def test_an_end_line_that_does_not_close_the_trace_fails():
    text = (CASES / "trace_refused.trace").read_text().replace("end n_refused 13", "end n_refused 14")
    with pytest.raises(MeasurementError, match="last access"):
        parse_trace(text)


def test_a_replay_that_left_out_or_added_a_read_fails():
    parsed = trace("trace_refused.trace")
    reads = reads_of(parsed)
    with pytest.raises(MeasurementError, match="not replayed"):
        compare(parsed, reads[:-1])
    with pytest.raises(MeasurementError, match="not the trace's"):
        compare(parsed, reads + [(14, 2, 0)])
    with pytest.raises(MeasurementError, match="not the trace's"):
        compare(parsed, [(cycle, address + 1, value) for cycle, address, value in reads])
    with pytest.raises(MeasurementError, match="garbled"):
        compare(parsed, reads[:-1] + [(13, 5)])


@pytest.mark.parametrize("text, message", [
    (json.dumps({"complete": False, "traces": [{"trace": "a", "reads": []}]}), "stopped"),
    (json.dumps({"complete": True, "traces": []}), "no trace"),
    ('{"complete": true, "traces": [{"trace": "a"}]}', "garbled"),
    ("not json", "garbled"),
])
def test_broken_replay_results_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        replay_results(text)


def replay_on_icarus(folder, names, monkeypatch):
    """The replay bench's reads of each trace, on Icarus around the plant."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    from cocotb_tools.runner import get_runner

    sources = [ROOT / line for line in (ROOT / "rtl" / "sources.f").read_text().split()]
    results = folder / "replay.json"
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                 build_args=["-Wall", "-Wno-timescale"], always=True, log_file=folder / "build.log")
    for folder_on_path in ("benches", "."):
        monkeypatch.syspath_prepend(str(ROOT / folder_on_path))
    paths = [str(CASES / name) for name in names]
    runner.test(test_module="replay_tb", hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build", test_dir=folder,
                extra_env={"REPLAY_RESULTS": str(results), "REPLAY_TRACES": json.dumps(paths)},
                log_file=folder / "replay.log", seed=1)
    if not results.is_file():
        pytest.fail(f"the replay wrote nothing (see {folder / 'replay.log'})")
    return replay_results(results.read_text())


def test_the_rtl_replays_a_trace_and_shows_a_wrong_read(tmp_path, monkeypatch):
    names = ("trace_refused.trace", "trace_refused_wrong.trace")
    observed = replay_on_icarus(tmp_path, names, monkeypatch)
    right, wrong = (compare(trace(name), observed[str(CASES / name)]) for name in names)
    assert right == []
    assert wrong == [Mismatch(8, 0x02, 0x08, 0x18)]
