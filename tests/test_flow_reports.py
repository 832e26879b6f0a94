"""The flow bench's reading of the flow's slack, route log and DRC reports."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import flow  # noqa: E402

CASES = os.path.join(HERE, "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_slacks_known_answer():
    (setup, setup_end), (hold, hold_end) = flow.corner_slacks(case("corner_slack.rpt"))
    assert setup == pytest.approx(0.343173)
    assert hold == pytest.approx(0.016754)
    assert setup_end == "prdata[8]"
    assert hold_end.startswith("u_lock.edges_gray[0]")


def test_slacks_either_order_and_sign():
    text = "slow max slack_ps -31.5 endpoint a/D\nfast min slack_ps 2.25 endpoint b/D\n"
    assert flow.corner_slacks(text) == ((-0.0315, "a/D"), (0.00225, "b/D"))
    swapped = "fast min slack_ps -31.5 endpoint a/D\nslow max slack_ps 2.25 endpoint b/D\n"
    assert flow.corner_slacks(swapped) == ((0.00225, "b/D"), (-0.0315, "a/D"))


@pytest.mark.parametrize("text", [
    "",
    "slow max slack_ps 174.90 endpoint a/D\n",
    "fast min slack_ps 15.11 endpoint a/D\n",
    "slow max slack_ps 174.90 endpoint a/D\nfast min slack_ps nan endpoint b/D\n",
    "slow max slack_ps 174.90 endpoint a/D\nfast min slack 15.11 endpoint b/D\n",
    "slow max slack_ps 1.0 endpoint a/D\nslow max slack_ps 2.0 endpoint a/D\nfast min slack_ps 1 endpoint b\n",
])
def test_slacks_garbled_or_missing(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_route_count_is_the_last_pass():
    assert flow.route_violations(case("route.log"), case("route_drc.rpt")) == 2


def test_route_clean():
    log = case("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_route_report_disagrees():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route.log"), "")


def test_route_unfinished_or_garbled():
    log = case("route.log")
    with pytest.raises(flow.FlowError):
        flow.route_violations(log.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
                              case("route_drc.rpt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(log.replace("Number of violations", "Number of viols"),
                              case("route_drc.rpt"))


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "6_corner_slack.rpt"))


def test_size_leaves_out_fill_and_taps():
    cells, area = flow.design_size("some line\n" + case("cell_types.log") + "Report metrics\n")
    assert cells == 15800 - 9940 - 358
    assert area == pytest.approx(1494.90 - 834.44 - 10.44)


def test_size_missing():
    assert flow.design_size("Design area 660 um^2 44% utilization.\n") is None
