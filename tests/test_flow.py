import os

import pytest

from tarmix import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_timing_reports_read_with_their_signs():
    assert flow.read_timing(case("slow.rpt"), "slow") == pytest.approx((7.8167, 0.2881), abs=1e-6)
    assert flow.read_timing(case("fast.rpt"), "fast") == pytest.approx((9.9004, -0.1152), abs=1e-6)


def test_worst_slack_of_either_corner_in_both_orders():
    slow = (7.8167, 0.2881)
    fast = (9.9004, -0.1152)
    assert flow.worst({"slow": slow, "fast": fast}) == pytest.approx((7.8167, -0.1152))
    assert flow.worst({"fast": fast, "slow": slow}) == pytest.approx((7.8167, -0.1152))
    assert flow.worst({"slow": (9.9, -0.2), "fast": (-1.5, 0.3)}) == pytest.approx((-1.5, -0.2))
    assert flow.worst({"fast": (-1.5, 0.3), "slow": (9.9, -0.2)}) == pytest.approx((-1.5, -0.2))


def test_no_corner_is_no_slack():
    with pytest.raises(flow.FlowReportError):
        flow.worst({})


def test_route_report_counts_its_markers():
    assert flow.read_route(case("route.rpt")) == 2
    assert flow.read_route("route_violations 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns 7.8167\nhold_slack_ns 0.2881\n",
    "corner slow\nsetup_slack_ns 7.8167\n",
    "corner slow\nsetup_slack_ns INF\nhold_slack_ns 0.2881\n",
    "corner slow\nsetup_slack_ns 7.8167 ns\nhold_slack_ns 0.2881\n",
    "corner slow\nhold_slack_ns 0.2881\nsetup_slack_ns 7.8167\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.read_timing(text, "slow")


def test_timing_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowReportError):
        flow.read_timing(case("fast.rpt"), "slow")


@pytest.mark.parametrize("text", [
    "",
    "\n",
    "route_violations\n",
    "route_violations -1\n",
    "route_violations 1\n",
    "route_violations 0\nviolation type: Short\n\tsrcs: net:a net:b\n",
    "route_violations 1\nviolation type: Short\nsomething else\n",
    "violation type: Short\n\tsrcs: net:a net:b\n",
])
def test_garbled_route_report_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.read_route(text)


def test_missing_reports_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(flow, "ROOT", str(tmp_path))
    monkeypatch.setattr(flow, "run", lambda *args, **kwargs: None)
    with pytest.raises(flow.FlowReportError, match="missing report"):
        flow.main()


def test_failed_step_stops_the_run(tmp_path):
    with pytest.raises(flow.FlowReportError, match="exited with"):
        flow.run(["false"], str(tmp_path / "false.log"))
