from pathlib import Path

import pytest

from caddis import flow
from caddis.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def _read(name):
    return (CASES / name).read_text()


def _timing_log(setup, hold, check_setup=()):
    """A timing log in the form of flow/timing.tcl, with one short path per slack."""
    lines = ["== check_setup", *check_setup, "== setup"]
    for value in setup:
        verdict = "VIOLATED" if value < 0 else "MET"
        lines += ["Path Group: clk", "Path Type: max", "            15.0000   data required time",
                  f"            {value:.4f}   slack ({verdict})", ""]
    lines.append("== hold")
    for value in hold:
        verdict = "VIOLATED" if value < 0 else "MET"
        lines += ["Path Group: clk", "Path Type: min", "             5.3000   data required time",
                  f"            {value:.4f}   slack ({verdict})", ""]
    lines.append("== end")
    return "\n".join(lines) + "\n"


# ROUTING

def test_route_violations_of_the_last_pass():
    assert flow.route_violations(_read("flow_route.log"), _read("flow_route_drc.rpt")) == 3


def test_clean_route_has_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log, "") == 0


def test_route_report_must_match_the_log():
    with pytest.raises(MeasureError, match="lists 2"):
        flow.route_violations(_read("flow_route.log"), "\n".join(_read("flow_route_drc.rpt").splitlines()[:6]))


def test_route_log_without_a_count_fails():
    with pytest.raises(MeasureError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# TIMING

def test_violated_setup_gives_its_negative_slack():
    # slow corner of the finished layout, timed at a 9 ns clock
    assert flow.corner_slack(_read("flow_timing_violated.log")) == pytest.approx(-0.6343, abs=1e-9)


def test_met_corner_gives_the_worst_hold():
    # fast corner of the finished layout: setup 7.6062 and 2.1957, hold 0.5444 and 0.2167
    assert flow.corner_slack(_read("flow_timing_fast.log")) == pytest.approx(0.2167, abs=1e-9)


@pytest.mark.parametrize("setup, hold, worst", [
    ([1.25, 0.40], [0.75], 0.40),
    ([0.40, 1.25], [0.75], 0.40),
    ([0.75], [1.25, 0.40], 0.40),
    ([0.75], [0.40, 1.25], 0.40),
    ([-0.20, 0.10], [0.05], -0.20),
    ([0.05], [0.10, -0.20], -0.20),
])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert flow.corner_slack(_timing_log(setup, hold)) == pytest.approx(worst, abs=1e-9)


def test_truncated_log_fails():
    text = _read("flow_timing_fast.log")
    with pytest.raises(MeasureError, match="no section end"):
        flow.corner_slack(text[:text.index("== end")])


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="no section"):
        flow.corner_slack("")


def test_section_without_paths_fails():
    text = _timing_log([1.0], [0.5]).replace(
        "Path Type: min\n             5.3000   data required time\n            0.5000   slack (MET)\n",
        "No paths found.\n")
    with pytest.raises(MeasureError, match="no min paths"):
        flow.corner_slack(text)


@pytest.mark.parametrize("line", ["               INF   slack (MET)", "            0.5000   slack",
                                  "            0.5000   slack (VIOLATED)"])
def test_garbled_slack_line_fails(line):
    text = _timing_log([1.0], [0.5]).replace("            0.5000   slack (MET)", line)
    with pytest.raises(MeasureError):
        flow.corner_slack(text)


def test_check_setup_warning_fails():
    text = _timing_log([1.0], [0.5], check_setup=["Warning: There are 2 unconstrained endpoints."])
    with pytest.raises(MeasureError, match="unconstrained"):
        flow.corner_slack(text)


def test_slack_without_path_type_fails():
    text = _timing_log([1.0], [0.5]).replace("Path Type: max\n", "")
    with pytest.raises(MeasureError, match="path types"):
        flow.corner_slack(text)
