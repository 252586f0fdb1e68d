from pathlib import Path

import pytest

from autswing import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_reports_give_known_figures():
    assert flow.slacks(case("timing_slow.log")) == {"setup": -0.2513, "hold": 0.0712}
    assert flow.antenna_violations(case("timing_slow.log")) == 3
    assert flow.route_violations(case("route_drc.rpt")) == 2
    assert flow.route_violations("") == 0
    assert flow.design_area(case("final_report.log")) == 500340
    assert flow.cell_count(case("final_report.log")) == 61085
    assert flow.power_mw(case("finish.rpt")) == pytest.approx({"slow": 24.3, "fast": 42.9})


def test_worst_slack_is_taken_over_corners_in_either_order():
    slow = flow.slacks(case("timing_slow.log"))
    fast = flow.slacks(case("timing_fast.log"))
    expected = {"setup": -0.2513, "hold": -0.0150}
    assert flow.worst({"slow": slow, "fast": fast}) == expected
    assert flow.worst({"fast": fast, "slow": slow}) == expected
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_missing_or_garbled_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")
    with pytest.raises(flow.FlowError):
        flow.slacks(case("timing_slow.log").replace("hold worst slack min 0.0712", "hold worst slack min INF"))
    with pytest.raises(flow.FlowError):
        flow.slacks(case("timing_slow.log") + "setup worst slack max 0.1000\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("timing_fast.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations("detailed route report\n\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1\n")
    with pytest.raises(flow.FlowError):
        flow.design_area(case("final_report.log").replace("Design area", "Area"))
    with pytest.raises(flow.FlowError):
        flow.cell_count(case("final_report.log").replace("  Total ", "  All "))
    with pytest.raises(flow.FlowError):
        flow.power_mw(case("finish.rpt").replace("Total   ", "Sum   ", 1))
    with pytest.raises(flow.FlowError):
        flow.power_mw(case("finish.rpt").replace("2.43e-02", "n/a"))
    with pytest.raises(flow.FlowError):
        flow.power_mw(case("finish.rpt").replace("4.29e-02", "nan"))


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.environment()
