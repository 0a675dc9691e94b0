"""The margin report of make wire2 and make crossings on logs with known answers."""

import math
from pathlib import Path

import pytest

from measure import margins

CASES = Path(__file__).resolve().parent / "cases" / "margins"
CONFIG = CASES / "config.toml"
BENCHES, CORNERS = ["osc", "div"], ["tt", "ss"]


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
    assert margins.names(CONFIG, "bench") == BENCHES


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


def test_figure_lines_are_read_and_others_left():
    runs = margins.parse_log((CASES / "wire2.log").read_text(), BENCHES, CORNERS)
    assert len(runs) == 8
    first = runs[0]
    assert (first.bench, first.corner, first.settings) == ("osc", "tt", {"wirex": "1.0"})
    assert first.figures["osc.fmax_ghz"] == 8 and first.figures["osc.edge_ps"] == 10
    cold = margins.parse_log((CASES / "cold.log").read_text(), BENCHES, CORNERS)
    assert cold[1].settings == {"temp": "-40.0", "vdd": "0.665"}
    assert cold[1].figures["div.fmax_ghz"] == 6.2


def test_a_garbled_figure_fails_and_a_failed_run_is_kept():
    with pytest.raises(margins.ReportError, match="5.9x"):
        margins.parse_log((CASES / "wire2_garbled.log").read_text(), BENCHES, CORNERS)
    runs = margins.parse_log((CASES / "wire2_failed.log").read_text(), BENCHES, CORNERS)
    failed = [r for r in runs if r.failure]
    assert [(r.bench, r.corner) for r in failed] == [("osc", "ss")]
    assert "exit code 1" in failed[0].failure


def test_a_log_with_no_run_or_no_file_fails(tmp_path):
    empty = tmp_path / "e.log"
    empty.write_text("Not a sign-off.\n")
    with pytest.raises(margins.ReportError):
        margins.read_logs([empty], BENCHES, CORNERS)
    with pytest.raises(margins.ReportError):
        margins.read_logs([tmp_path / "absent.log"], BENCHES, CORNERS)


def test_smallest_takes_misses_first_in_either_order():
    a, b, c = row("a", minimum=10), row("b", maximum=20), row("c", maximum=0)
    entries = [(a, "tt", 12.0), (b, "ss", 19.0), (c, "ff", 0.0)]
    for order in (entries, entries[::-1]):
        picked = margins.smallest(order, 2)
        assert [(p[1].name, p[2]) for p in picked] == [("b", "ss"), ("a", "tt")]
    missed = [(a, "tt", 12.0), (c, "ff", 1.0)]
    for order in (missed, missed[::-1]):
        assert margins.smallest(order, 1)[0][1].name == "c"


def test_wire2_report_has_each_margin_and_its_move():
    runs = margins.read_logs([CASES / "wire2.log"], BENCHES, CORNERS)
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


def test_wire2_names_a_missing_or_failed_run(tmp_path):
    for log, expected in (("wire2_missing.log", "div at ss, wirex = 2: no run in the log"),
                          ("wire2_failed.log", "osc at ss, wirex = 2: ngspice exit code 1")):
        out = tmp_path / "w.md"
        assert margins.main(["wire2", "--config", str(CONFIG), "--log", str(CASES / log),
                             "--commit", "abc", "--out", str(out)]) == 1
        assert expected in out.read_text()


def test_main_exit_codes(tmp_path):
    out = tmp_path / "w.md"
    args = ["--config", str(CONFIG), "--commit", "abc", "--out", str(out)]
    assert margins.main(["wire2", "--log", str(CASES / "wire2.log")] + args) == 0
    assert margins.main(["wire2", "--log", str(CASES / "wire2_garbled.log")] + args) == 2
    assert margins.main(["wire2", "--log", str(tmp_path / "absent.log")] + args) == 2


def test_crossings_report_judges_each_crossing_and_the_divider():
    named = [(name, margins.read_logs([CASES / f"{name}.log"], BENCHES, CORNERS)) for name in ("cold", "hot")]
    text, failures = margins.crossings(margins.rows(CONFIG), named, "abc1234")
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
    log = tmp_path / "cold.log"
    log.write_text((CASES / "cold.log").read_text().replace(", fmax_ghz=6.2", ""))
    named = [("cold", margins.read_logs([log], BENCHES, CORNERS))]
    _, failures = margins.crossings(margins.rows(CONFIG), named, "abc")
    assert failures == ["div at cold: no fmax, so the divider ran without its fmax grid"]
