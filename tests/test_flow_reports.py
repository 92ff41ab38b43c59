import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))

from flow import FlowError, read_sta_log, route_violations, tool_errors, worst_slack  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


def text(path):
    return path.read_text()


# detailed-route violations


def test_route_clean_takes_the_last_iteration():
    # the first iteration of this run left 7 violations, the second none
    log = text(FIXTURES / "route_clean.log")
    assert route_violations(log, text(FIXTURES / "route_clean_drc.rpt")) == 0


def test_route_seven_violations():
    log = text(FIXTURES / "route_seven.log")
    assert route_violations(log, text(FIXTURES / "route_seven_drc.rpt")) == 7


def test_route_log_and_report_must_agree():
    with pytest.raises(FlowError, match="counts 0 violations"):
        route_violations(text(FIXTURES / "route_clean.log"), text(FIXTURES / "route_seven_drc.rpt"))
    with pytest.raises(FlowError, match="counts 7 violations"):
        route_violations(text(FIXTURES / "route_seven.log"), text(FIXTURES / "route_clean_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations(text(CASES / "route_no_count.log"), "")
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("", "")


def test_route_garbled_report_fails():
    with pytest.raises(FlowError, match="line 4 not understood"):
        route_violations(text(FIXTURES / "route_seven.log"), text(CASES / "route_drc_garbled.rpt"))


# timing


def test_sta_known_slack():
    assert read_sta_log(text(FIXTURES / "sta_slow.log")) == {"setup": 3.2581, "hold": 1.4037}
    assert read_sta_log(text(FIXTURES / "sta_fast.log")) == {"setup": 3.6956, "hold": 1.1659}


def test_worst_slack_in_both_orders():
    slow = read_sta_log(text(FIXTURES / "sta_slow.log"))
    fast = read_sta_log(text(FIXTURES / "sta_fast.log"))
    # setup is worst at slow, hold at fast
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worst_slack(corners) == {"setup": 3.2581, "hold": 1.1659}


def test_worst_slack_keeps_the_sign():
    corners = {"slow": {"setup": -0.2, "hold": 0.3}, "fast": {"setup": 0.1, "hold": -0.05}}
    assert worst_slack(corners) == {"setup": -0.2, "hold": -0.05}


def test_worst_slack_needs_a_corner():
    with pytest.raises(FlowError):
        worst_slack({})


@pytest.mark.parametrize("case, message", [
    ("sta_no_paths.log", "no constrained path"),
    ("sta_unconstrained.log", "line 3 not understood"),
    ("sta_unannotated.log", "24 drivers lack parasitics"),
    ("sta_truncated.log", "lacks hold, finished"),
    ("sta_garbled.log", "not a number"),
])
def test_sta_bad_log_fails(case, message):
    with pytest.raises(FlowError, match=message):
        read_sta_log(text(CASES / case))


def test_sta_empty_log_fails():
    with pytest.raises(FlowError, match="lacks"):
        read_sta_log("")


# tool logs


def test_tool_error_fails():
    with pytest.raises(FlowError, match="GRT-0118"):
        tool_errors(CASES / "flow_error")


def test_clean_logs_pass():
    tool_errors(FIXTURES)


def test_no_logs_fail(tmp_path):
    with pytest.raises(FlowError, match="no logs"):
        tool_errors(tmp_path)
