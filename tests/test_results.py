"""The results tables on run folders with known answers."""

from pathlib import Path

import pytest

from measure import margins, results
from measure.results import Line, ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "results"
CONFIG = CASES / "config.toml"

LINES = {
    "results": [
        Line("output range, highest", "GHz", "osc.fmax_ghz", ("range_high",), run="osc"),
        Line("pump code", "", "osc.code_min", ("code_min", "code_max"), run="osc", digits=0, upper="osc.code_max"),
        Line("narrowest window", "ps", "pfdcp.tw_min_ps", ("window_min",), run="pfdcp"),
        Line("ring before closing", "ppm", "loop.closing_ppm", ("closing_low", "closing_high"), run="loop",
             signed=True),
        Line("ring cycles per reference cycle", "", "loop.ratio", ("ratio",), run="loop", digits=5),
        Line("reference spur", "dBc", "loop.spur_dbc", ("spur", "spur_stretch"), run="loop", digits=1),
        Line("integrated jitter (estimate)", "ps rms", "blocks.jitter_rms_ps", ("jitter",), source="model",
             run="blocks"),
        Line("bring-up failures", "", "blocks.bringup_failures", ("bringup",), source="model", run="blocks",
             digits=0),
    ],
    "drift": [
        Line("warm-up", "K", "blocks.drift_warm_k", source="model", run="blocks", digits=0,
             pending="bandwidth_drift"),
        Line("cool-down", "K", "blocks.drift_cool_k", source="model", run="blocks", digits=0,
             pending="bandwidth_drift"),
    ],
}


def unpack(folder, edit=None, case="runs.txt"):
    """Write each '== BENCH/CORNER' section of the case file as that run's command.log."""
    sections, current = {}, None
    for line in (CASES / case).read_text().splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    for path, lines in sections.items():
        run = folder / "spec" / path
        run.mkdir(parents=True)
        text = "\n".join(lines) + "\n"
        (run / "command.log").write_text(edit(path, text) if edit else text)
    return folder


def render(tmp_path, edit=None, tables=None):
    runs = unpack(tmp_path / "run", edit)
    document = tmp_path / "document.md"
    document.write_text((CASES / "document.md").read_text())
    written, empties = results.render(CONFIG, [runs], "abc1234", [document], tables or LINES)
    return written[document], empties


def table_rows(text):
    return {line.split(" | ")[0][2:]: line.split(" | ") for line in text.splitlines() if line.startswith("| ")}


def test_known_run_gives_the_known_tables(tmp_path):
    text, empties = render(tmp_path)
    expected = (CASES / "expected.md").read_text().replace("RUNFOLDER", str(tmp_path / "run"))
    assert text == expected
    assert empties == ["bring-up failures at tt, ss, ff (pll:spec:bringup)", "cool-down at tt, ss, ff (bandwidth_drift)"]


def test_misses_are_bold_only_where_the_limit_is_judged(tmp_path):
    rows = table_rows(render(tmp_path)[0])
    assert rows["output range, highest (GHz)"][2:5] == ["7.98", "**5.94**", "8.41"]
    assert rows["pump code"][2:5] == ["28..30", "**47..59**", "21..22"]
    assert rows["ring before closing (ppm)"][1:5] == ["±5", "+1.34", "**-6.20**", "+2.84"]
    assert rows["reference spur (dBc)"][1:5] == ["≤ -35 (stretch ≤ -42)", "-64.9", "-40.1", "**-30.2**"]
    # judged at ss alone, so 4.25 ps at tt is shown plain
    assert rows["integrated jitter (estimate) (ps rms)"][1:5] == ["≤ 4 at ss", "4.25", "1.98", "2.25"]


def test_a_figure_printed_more_than_once_reads_as_its_worst(tmp_path):
    rows = table_rows(render(tmp_path)[0])
    assert rows["narrowest window (ps)"][3] == "**15.81**"
    assert rows["ring cycles per reference cycle"][2] == "15.99980"


@pytest.mark.parametrize("values, worst", [
    ([17.4, 15.81], 15.81), ([15.81, 17.4], 15.81),
])
def test_worst_under_a_minimum_in_both_orders(values, worst):
    limit = results.Bounds(17, None, None, None, {"tt"}, [])
    assert results.worst(values, limit) == worst


@pytest.mark.parametrize("values, worst", [([-64.9, -30.2], -30.2), ([-30.2, -64.9], -30.2)])
def test_worst_under_a_maximum_in_both_orders(values, worst):
    limit = results.Bounds(None, -35, None, None, {"tt"}, [])
    assert results.worst(values, limit) == worst


@pytest.mark.parametrize("values, worst", [([16.0002, 15.9997], 15.9997), ([15.9997, 16.0002], 15.9997),
                                           ([16.003, 15.999], 16.003)])
def test_worst_inside_two_bounds_is_furthest_from_the_centre(values, worst):
    limit = results.Bounds(15.99, 16.01, None, None, {"tt"}, [])
    assert results.worst(values, limit) == worst


def test_differing_values_without_a_limit_fail():
    with pytest.raises(ReportError, match="different values"):
        results.worst([65, 27], results.Bounds(None, None, None, None, set(), []))


def test_a_missing_figure_fails(tmp_path):
    def drop(path, text):
        return text.replace("fmax_ghz = 5.94\n", "") if path == "osc/ss" else text

    with pytest.raises(ReportError, match="osc run at ss printed no osc.fmax_ghz"):
        render(tmp_path, drop)


def test_a_missing_upper_figure_fails(tmp_path):
    def drop(path, text):
        return text.replace("code_max = 22\n", "") if path == "osc/ff" else text

    with pytest.raises(ReportError, match="printed no osc.code_max"):
        render(tmp_path, drop)


def test_a_garbled_figure_fails(tmp_path):
    def garble(path, text):
        return text.replace("spur_dbc = -40.1", "spur_dbc = -40.1.3") if path == "loop/ss" else text

    with pytest.raises(ReportError, match="printed no loop.spur_dbc"):
        render(tmp_path, garble)


def test_a_bench_that_stopped_fails(tmp_path):
    def stop(path, text):
        return text.replace("bench_cpu_minutes = 22.1\n", "") if path == "loop/ss" else text

    with pytest.raises(ReportError, match="did not finish"):
        render(tmp_path, stop)


def test_a_bench_that_failed_fails(tmp_path):
    def fail(path, text):
        return "bench failed: no operating point\n" + text if path == "blocks/ff" else text

    with pytest.raises(ReportError, match="no operating point"):
        render(tmp_path, fail)


def test_a_missing_run_fails(tmp_path):
    runs = unpack(tmp_path / "run")
    (runs / "spec" / "osc" / "ff" / "command.log").unlink()
    document = tmp_path / "document.md"
    document.write_text((CASES / "document.md").read_text())
    with pytest.raises(ReportError, match="no command.log"):
        results.render(CONFIG, [runs], "abc1234", [document], LINES)
    (runs / "spec" / "osc" / "ff").rmdir()
    with pytest.raises(ReportError, match="no osc run at ff"):
        results.render(CONFIG, [runs], "abc1234", [document], LINES)


def test_a_missing_drift_figure_fails_once_its_open_item_is_gone(tmp_path):
    config = tmp_path / "signoff" / "config.toml"
    config.parent.mkdir()
    config.write_text(CONFIG.read_text().replace("tests/cases/results/limits.toml", str(CASES / "limits.toml")))
    (config.parent / "pending").write_text((CASES / "pending").read_text().replace("bandwidth_drift", "other"))
    runs = unpack(tmp_path / "run")
    document = tmp_path / "document.md"
    document.write_text((CASES / "document.md").read_text())
    with pytest.raises(ReportError, match="printed no blocks.drift_cool_k"):
        results.render(config, [runs], "abc1234", [document], {"drift": LINES["drift"]})


def test_a_run_in_two_folders_fails(tmp_path):
    first, second = unpack(tmp_path / "one"), unpack(tmp_path / "two")
    document = tmp_path / "document.md"
    document.write_text((CASES / "document.md").read_text())
    with pytest.raises(ReportError, match="ran in both"):
        results.render(CONFIG, [first, second], "abc1234", [document], LINES)


def test_a_document_without_markers_fails(tmp_path):
    runs = unpack(tmp_path / "run")
    document = tmp_path / "document.md"
    document.write_text("# No tables here\n")
    with pytest.raises(ReportError, match="no markers"):
        results.render(CONFIG, [runs], "abc1234", [document], LINES)
    document.write_text((CASES / "document.md").read_text().replace("results.py, end", "results.py"))
    with pytest.raises(ReportError, match="one pair of markers"):
        results.render(CONFIG, [runs], "abc1234", [document], LINES)


def test_a_line_on_a_row_of_another_figure_fails(tmp_path):
    wrong = {"results": [Line("highest", "GHz", "osc.fmin_ghz", ("range_high",))]}
    with pytest.raises(ReportError, match="judges osc.fmax_ghz"):
        render(tmp_path, tables=wrong)


def test_every_row_of_the_configuration_has_a_line():
    spec_rows = margins.rows(ROOT / "signoff" / "pll.toml")
    shown = {name for lines in results.TABLES.values() for line in lines for name in line.limits}
    assert {row.name for row in spec_rows} - shown == set()
    for lines in results.TABLES.values():
        for line in lines:
            results.bounds(line, spec_rows)


def test_the_documents_carry_the_same_results_table():
    def block(path):
        text = (ROOT / path).read_text()
        begin = results.MARK.format(name="results", side="begin")
        end = results.MARK.format(name="results", side="end")
        return text.split(begin)[1].split(end)[0]

    assert block("README.md") == block("doc/datasheet.md")
