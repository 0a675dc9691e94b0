from pathlib import Path

import pytest

from measure import MeasurementError
from measure.flow import flow_figures

CASES = Path(__file__).resolve().parent / "cases"


def figures(name):
    return flow_figures((CASES / name).read_text())


def test_clean_run():
    result = figures("flow_checks.rpt")
    assert result["route_violations"] == 0
    # hold is the worse check at both corners here
    assert result["slack_slow_ns"] == pytest.approx(0.04312)
    assert result["slack_fast_ns"] == pytest.approx(0.01404)
    assert result["slow_setup_ns"] == pytest.approx(0.44487)
    assert result["fast_setup_ns"] == pytest.approx(0.50807)
    assert result["cells"] == 9199 - 5343 - 301
    assert result["area_um2"] == pytest.approx(457)


def test_violations_and_negative_slack():
    # setup is the worse check at slow, hold at fast
    result = figures("flow_checks_violated.rpt")
    assert result["route_violations"] == 5
    assert result["slack_slow_ns"] == pytest.approx(-0.1205)
    assert result["slack_fast_ns"] == pytest.approx(-0.0032)
    assert result["slow_hold_ns"] == pytest.approx(0.04312)


def test_report_in_ns_gives_the_same_figures():
    in_ps, in_ns = figures("flow_checks_violated.rpt"), figures("flow_checks_ns.rpt")
    for name in ("slack_slow_ns", "slack_fast_ns", "slow_setup_ns", "fast_hold_ns"):
        assert in_ns[name] == pytest.approx(in_ps[name])


@pytest.mark.parametrize("name", ["flow_checks_no_fast_hold.rpt", "flow_checks_garbled.rpt",
                                  "flow_checks_unclocked.rpt", "flow_checks_truncated.rpt", "empty.txt"])
def test_broken_report_fails(name):
    with pytest.raises(MeasurementError):
        figures(name)


@pytest.mark.parametrize("old, new", [
    (" time 1ps", " time 1us"),
    ("unrouted nets 0\n", ""),
    ("antenna nets 0", "antenna nets 0\nantenna nets 0"),
    ("Design area 457 um^2", "Design area um^2"),
])
def test_edited_line_fails(old, new):
    text = (CASES / "flow_checks.rpt").read_text()
    assert old in text
    with pytest.raises(MeasurementError):
        flow_figures(text.replace(old, new, 1))


def test_section_with_no_paths_fails():
    text = (CASES / "flow_checks.rpt").read_text()
    start, end = text.index("== slow hold\n"), text.index("== fast setup")
    with pytest.raises(MeasurementError):
        flow_figures(text[:start] + "== slow hold\nNo paths found.\n" + text[end:])
