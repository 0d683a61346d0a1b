# ----------------------------------------------------------------------------
# test_flow_bench.py    Routing and slack figures of the decimator flow
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from olats import flow_bench
from olats.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROUTE = (CASES / "flow_route.log").read_text()
SLACK = (CASES / "flow_corner_slack.rpt").read_text()
FINISH = (CASES / "flow_finish.rpt").read_text()

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------


def test_last_counts_of_the_route():
    assert flow_bench.route_violations(ROUTE) == {"drc": 2, "antenna_nets": 0, "antenna_pins": 1}


@pytest.mark.parametrize("line", ["Number of violations", "ANT-0002", "ANT-0001"])
def test_route_log_without_a_count_fails(line):
    text = "\n".join(row for row in ROUTE.splitlines() if line not in row)
    with pytest.raises(MeasureError):
        flow_bench.route_violations(text)


def test_electrical_counts():
    assert flow_bench.electrical_violations(FINISH) == {"slew": 2, "fanout": 1, "cap": 0}


@pytest.mark.parametrize("kind", ["slew", "fanout", "cap"])
def test_final_report_without_a_count_fails(kind):
    text = FINISH.replace(f"max {kind} violation count", "max violation count")
    with pytest.raises(MeasureError):
        flow_bench.electrical_violations(text)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------


def test_worst_path_of_each_check():
    slacks = flow_bench.corner_slacks(SLACK)
    assert slacks == {
        ("slow", "setup"): -1.5,
        ("slow", "hold"): 0.2916,
        ("fast", "setup"): 2.1,
        ("fast", "hold"): 0.123,
    }


def test_figures_take_the_worst_check_of_each_corner():
    values = flow_bench.figures(ROUTE, FINISH, SLACK)
    assert values["route_violations"] == 3
    assert values["electrical_violations"] == 3
    assert values["worst_slack_slow_ns"] == -1.5       # setup is the worse here
    assert values["worst_slack_fast_ns"] == 0.123      # hold is the worse here


@pytest.mark.parametrize(
    "old, new",
    [
        ("=== fast hold", "=== fast hld"),
        ("=== units", "=== unit"),
        (" time 1ns", " time 1ps"),
        ("             0.1230   slack (MET)", "             0.1230   slack"),
        ("            -1.5000   slack (VIOLATED)", "            -1.5000   slack (MET)"),
        ("             7.5000   slack (MET)", "             7.5x00   slack (MET)"),
        ("Corner: fast\n             0.1932", "Corner: slow\n             0.1932"),
        ("=== slow hold", "=== slow setup"),
    ],
    ids=["missing_section", "missing_units", "wrong_unit", "section_without_slack",
         "negative_met", "garbled_number", "wrong_corner", "repeated_section"],
)
def test_garbled_report_fails(old, new):
    assert old in SLACK
    with pytest.raises(MeasureError):
        flow_bench.corner_slacks(SLACK.replace(old, new, 1))


def test_section_without_paths_fails():
    head = SLACK.split("=== fast hold", 1)[0]
    with pytest.raises(MeasureError):
        flow_bench.corner_slacks(head + "=== fast hold\nNo paths found.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow_bench.read(tmp_path / "6_corner_slack.rpt")
