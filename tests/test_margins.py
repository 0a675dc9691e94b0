"""The margin report of make wire2 and make crossings on run folders with known answers."""

import math
from pathlib import Path

import pytest

from measure import margins

CASES = Path(__file__).resolve().parent / "cases" / "margins"
CONFIG = CASES / "config.toml"
CORNERS = ["tt", "ss"]


def unpack(case, folder, edit=None):
    """Write each '== PATH' section of a case file as PATH's command.log below folder/spec (the
    first part of PATH, for crossings, names a crossing's own folder)."""
    sections, current = {}, None
    for line in (CASES / case).read_text().splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    for path, lines in sections.items():
        parts = path.split("/")
        base = folder / parts[0] if len(parts) == 3 else folder
        run = base / "spec" / parts[-2] / parts[-1]
        run.mkdir(parents=True)
        text = "\n".join(lines) + "\n"
        (run / "command.log").write_text(edit(path, text) if edit else text)
    return folder


def row(name="r", minimum=None, maximum=None, corners=None, stretch=False):
    return margins.Row(name, "osc.x", minimum, maximum, "u", corners, stretch, "project")


def test_margin_of_each_kind_of_limit():
    assert row(minimum=8).margin(7.36) == pytest.approx(-0.64)
    assert row(minimum=8).margin(9.14) == pytest.approx(1.14)
    assert row(maximum=12).margin(12.44) == pytest.approx(-0.44)
    assert row(maximum=-35).margin(-64.9) == pytest.approx(29.9)
    both = row(minimum=15.99, maximum=16.01)
    assert both.margin(16.002) == pytest.approx(0.008)
    assert both.margin(15.995) == pytest.approx(0.005)
    assert both.margin(16.02) == pytest.approx(-0.01)
    assert row(maximum=0).margin(0) == 0
    assert row(maximum=0).margin(2) == -2
    assert row(minimum=1).margin(math.nan) == -math.inf


def test_rows_come_from_the_limits_then_the_configuration():
    found = margins.rows(CONFIG)
    assert [r.name for r in found] == ["range_high", "range_high_stretch", "ratio", "edge"]
    assert [r.owner for r in found] == ["specification"] * 3 + ["project"]
    assert found[2].corners == ["tt"] and found[1].stretch
    assert margins.names(CONFIG, "corner") == CORNERS
    assert margins.names(CONFIG, "bench") == ["osc", "div"]


@pytest.mark.parametrize("text", ['include = "nowhere/limits.toml"\n',
                                  '[[spec]]\nname = "a"\nfigure = "osc.x"\n',
                                  '[[spec]]\nname = "a"\nmax = 1\n',
                                  '[[spec]\nname = "a"\n', ""])
def test_a_missing_include_a_row_without_limit_or_garbled_text_fails(tmp_path, text):
    config = tmp_path / "c.toml"
    config.write_text(text)
    with pytest.raises(margins.ReportError):
        margins.rows(config)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(margins.ReportError):
        margins.rows(tmp_path / "absent.toml")


def test_run_folders_are_read(tmp_path):
    runs = margins.read_runs(unpack("wire2_runs.txt", tmp_path), CORNERS)
    assert len(runs) == 8
    osc = next(r for r in runs if (r.bench, r.corner, r.settings) == ("osc", "tt", {"wirex": "1.0"}))
    assert osc.figures["osc.fmax_ghz"] == 8 and osc.figures["osc.edge_ps"] == 10
    assert osc.failure is None and "osc.n" not in osc.figures
    assert margins.parse_where("ss_temp_-40.0_vdd_0.665", CORNERS) == ("ss", {"temp": "-40.0", "vdd": "0.665"})


@pytest.mark.parametrize("name", ["xx_wirex_1.0", "tt_wirex", "tt_wirex_1.0_vdd"])
def test_a_garbled_run_folder_name_fails(name):
    with pytest.raises(margins.ReportError):
        margins.parse_where(name, CORNERS)


def test_a_failed_or_unfinished_bench_is_kept_as_a_failure():
    figures, failure = margins.parse_command_log("fmax_ghz = 7\nbench failed: ngspice exit code 1\nbench CPU: 1 minutes\n")
    assert failure == "ngspice exit code 1" and figures == {"fmax_ghz": 7}
    figures, failure = margins.parse_command_log("fmax_ghz = 7\nTraceback (most recent call last):\n")
    assert "did not finish" in failure
    assert margins.parse_command_log("fmax_ghz = 7\nbench_cpu_minutes = 1\n")[1] is None


def test_an_empty_output_folder_fails(tmp_path):
    with pytest.raises(margins.ReportError):
        margins.read_runs(tmp_path, CORNERS)


def test_smallest_takes_misses_first_in_either_order():
    a, b, c = row("a", minimum=10), row("b", maximum=20), row("c", maximum=0)
    entries = [(a, "tt", 12.0), (b, "ss", 19.0), (c, "ff", 0.0)]
    for order in (entries, entries[::-1]):
        picked = margins.smallest(order, 2)
        assert [(p[1].name, p[2]) for p in picked] == [("b", "ss"), ("a", "tt")]
    missed = [(a, "tt", 9.0), (c, "ff", 1.0), (c, "ss", 27.0)]
    for order in (missed, missed[::-1]):
        picked = margins.smallest(order, 3)
        assert [(p[1].name, p[2]) for p in picked] == [("c", "ss"), ("c", "ff"), ("a", "tt")]


def test_wire2_report_has_each_margin_and_its_move(tmp_path):
    runs = margins.read_runs(unpack("wire2_runs.txt", tmp_path), CORNERS)
    text, failures = margins.wire2(margins.rows(CONFIG), runs, "abc1234", CORNERS)
    assert failures == []
    assert "commit abc1234" in text and "make wire2" in text
    # range_high at ss: 6.5 to 5.9 GHz, margin 0.5 to -0.1, move -0.6, -120% of the margin
    assert "| range_high | ≥ 6 GHz | ss | 6.5 | 5.9 (missed) | 0.5 | -0.1 | -0.6 | -120 |" in text
    # the ratio row is judged at tt only: margin 0.008 to 0.001
    assert "| ratio | 15.99 to 16.01 | tt | 16 | 16.01 | 0.008 | 0.001 | -0.007 | -87.5 |" in text
    assert "| ratio | 15.99 to 16.01 | ss |" not in text
    assert "Rows met at wirex = 1 and missed at wirex = 2: range_high at ss: 6.5 to 5.9 GHz" in text
    assert "range_high_stretch at tt" not in text.split("## Rows")[0]
    assert "| osc.kvco_ghz_per_v (GHz/V) | ring gain in the band nearest 4 GHz | ss | 4 | 3 | -25 |" in text


def report(tmp_path, edit):
    runs = unpack("wire2_runs.txt", tmp_path / "runs", edit)
    out = tmp_path / "w.md"
    code = margins.main(["wire2", "--config", str(CONFIG), "--runs", str(runs), "--commit", "abc", "--out", str(out)])
    return code, out.read_text() if out.exists() else None


def test_wire2_names_a_failed_run_or_a_missing_figure(tmp_path):
    def failed(path, text):
        return text + "bench failed: ngspice exit code 1\n" if path == "osc/ss_wirex_2.0" else text

    code, text = report(tmp_path / "a", failed)
    assert code == 1 and "osc at ss, wirex = 2: ngspice exit code 1" in text

    def garbled(path, text):
        return text.replace("fmax_ghz = 5.9", "fmax_ghz = 5.9x") if path == "osc/ss_wirex_2.0" else text

    code, text = report(tmp_path / "b", garbled)
    assert code == 1 and "range_high at ss, wirex = 2: the run printed no osc.fmax_ghz" in text


def test_wire2_names_a_missing_run(tmp_path):
    runs = [r for r in margins.read_runs(unpack("wire2_runs.txt", tmp_path), CORNERS)
            if (r.bench, r.corner, r.settings["wirex"]) != ("div", "ss", "2.0")]
    _, failures = margins.wire2(margins.rows(CONFIG), runs, "abc", CORNERS)
    assert failures == ["div at ss, wirex = 2: no run in its folder"]


def test_main_exit_codes(tmp_path):
    assert report(tmp_path / "a", None)[0] == 0
    out = tmp_path / "w.md"
    args = ["--config", str(CONFIG), "--commit", "abc", "--out", str(out)]
    assert margins.main(["wire2", "--runs", str(tmp_path / "absent")] + args) == 2
    (tmp_path / "odd" / "spec" / "osc" / "xx_1").mkdir(parents=True)
    assert margins.main(["wire2", "--runs", str(tmp_path / "odd")] + args) == 2


def crossing_runs(tmp_path, edit=None):
    unpack("crossings_runs.txt", tmp_path, edit)
    return [(name, margins.read_runs(tmp_path / name, CORNERS), None) for name in ("cold", "hot")]


def test_crossings_report_judges_each_crossing_and_the_divider(tmp_path):
    text, failures = margins.crossings(margins.rows(CONFIG), crossing_runs(tmp_path), "abc1234")
    assert failures == []
    assert "| cold | ss temp=-40.0 vdd=0.665 |" in text
    assert "| osc | range_high | ≥ 6 GHz | 6.4 | 5.5 (missed) |" in text
    assert "| osc | edge | ≤ 15 ps | 16 (missed) | 9 |" in text
    assert "| div | ratio | 15.99 to 16.01 | not judged here | 16.02 (missed) |" in text
    assert "| cold | 6.2 | 6.4 | 7.68 | **no** |" in text and "| hot | 12 | 5.5 | 6.6 | yes |" in text
    summary = text.split("## Rows")[0]
    for miss in ("range_high at hot", "edge at cold", "ratio at hot", "divider at cold"):
        assert miss in summary
    assert "stretch" not in text.split("## Rows")[1]


def test_divider_check_takes_the_headroom_on_the_ring():
    def run(bench, **figures):
        return margins.Run(bench, "ss", {}, {f"{bench}.{k}": v for k, v in figures.items()})
    # 9.5 GHz covers 7.9 GHz (times 1.2 is 9.48) but not 8.0 (9.6); the bare 8.0 would pass
    assert margins.divider_check(run("div", fmax_ghz=9.5), run("osc", fmax_ghz=7.9))[2] == "yes"
    assert margins.divider_check(run("div", fmax_ghz=9.5), run("osc", fmax_ghz=8.0))[2] == "**no**"
    assert margins.divider_check(run("div", fmax_ghz=8.0), run("osc", fmax_ghz=9.5))[2] == "**no**"
    assert margins.divider_check(None, run("osc", fmax_ghz=8.0))[2] == "—"
    assert margins.divider_check(run("div", ratio_errors=0), run("osc", fmax_ghz=8.0))[2] == "—"


def test_crossings_without_the_divider_grid_fail(tmp_path):
    def no_grid(path, text):
        return text.replace("fmax_ghz = 6.2\n", "") if path.startswith("cold/div") else text

    _, failures = margins.crossings(margins.rows(CONFIG), crossing_runs(tmp_path, no_grid), "abc")
    assert failures == ["div at cold: no fmax, so the divider ran without its fmax grid"]


def test_crossings_take_the_benches_asked_for(tmp_path):
    named = crossing_runs(tmp_path)
    cold, hot = named
    only_osc = [(cold[0], [r for r in cold[1] if r.bench == "osc"], ["osc"]), hot]
    text, failures = margins.crossings(margins.rows(CONFIG), only_osc, "abc")
    assert failures == [] and "| div | ratio | 15.99 to 16.01 | not run | 16.02 (missed) |" in text
    lost_div = [(cold[0], [r for r in cold[1] if r.bench == "osc"], ["osc", "div"]), hot]
    _, failures = margins.crossings(margins.rows(CONFIG), lost_div, "abc")
    assert failures == ["div at cold: no run in its folder"]


def test_an_open_row_without_figure_is_no_failure(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "config.toml").read_text().replace(
        'include = "tests/cases/margins/limits.toml"', f'include = "{CASES / "limits.toml"}"\nname = "pll"'))
    (tmp_path / "pending").write_text("pll:spec:edge   not built yet\n")
    spec_rows = margins.rows(config)
    assert [r.name for r in spec_rows if r.open] == ["edge"]

    def no_edge(path, text):
        return text.replace("edge_ps = 16\n", "") if path.startswith("cold/osc") else text

    text, failures = margins.crossings(spec_rows, crossing_runs(tmp_path / "runs", no_edge), "abc")
    assert failures == [] and "| osc | edge | ≤ 15 ps | open | 9 |" in text
    text, failures = margins.crossings(margins.rows(CONFIG), crossing_runs(tmp_path / "again", no_edge), "abc")
    assert failures == ["edge at cold: the run printed no osc.edge_ps"]


def test_figures_of_a_bench_that_stopped_are_not_judged(tmp_path):
    def stopped(path, text):
        return text + "bench failed: WCLK gave 1 edges\n" if path == "hot/osc/tt_temp_125.0" else text

    text, failures = margins.crossings(margins.rows(CONFIG), crossing_runs(tmp_path, stopped), "abc")
    assert failures == ["osc at hot (tt temp=125.0): WCLK gave 1 edges"]
    assert "| osc | range_high | ≥ 6 GHz | 6.4 | no figure |" in text
    assert "range_high at hot" not in text.split("## Rows")[0]
    assert "| hot | 12 | — | — | — |" in text
