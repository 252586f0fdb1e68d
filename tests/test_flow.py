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


def test_block_abstract_gets_the_gate_area_inside_each_input():
    areas = flow.gate_areas(case("cells.lef"))
    assert areas == {("sky130_fd_sc_hd__buf_4", "A"): 0.2, ("sky130_fd_sc_hd__and2_1", "A"): 0.1,
                     ("sky130_fd_sc_hd__and2_1", "B"): 0.1}
    loads = flow.port_gate_areas(case("block.v"), areas)
    assert loads["data_pop"] == pytest.approx(0.2)
    assert loads["rx_word[1]"] == pytest.approx(3 * 0.1)
    assert "clk" not in loads and "head_valid" not in loads
    text = flow.with_antenna_areas(case("abstract.lef"), loads)
    assert text.count("ANTENNAGATEAREA") == 2
    assert "DIRECTION INPUT ;\n    ANTENNAGATEAREA 0.200000 ;\n" in text
    assert "ANTENNAGATEAREA 0.300000 ;\n    USE SIGNAL ;" in text
    unchanged = case("abstract.lef")
    for pin in ("clk", "head_valid", "VDD"):
        start = unchanged.index(f"  PIN {pin}\n")
        assert unchanged[start:unchanged.index(f"END {pin}", start)] in text


def test_empty_cell_lef_or_pinless_abstract_fails():
    with pytest.raises(flow.FlowError):
        flow.gate_areas("VERSION 5.7 ;\n")
    with pytest.raises(flow.FlowError):
        flow.with_antenna_areas("MACRO rx_lane\nEND rx_lane\n", {"data_pop": 0.1})


def test_power_is_read_from_the_report_power_section_alone():
    timing = "finish report_checks -path_delay max\nCorner: slow\nStartpoint: a\n"
    text = timing + case("finish.rpt") + "=" * 74 + "\nfinish report_checks\nCorner: fast\n"
    assert flow.power_mw(text) == pytest.approx({"slow": 24.3, "fast": 42.9})
    with pytest.raises(flow.FlowError, match="report_power"):
        flow.power_mw(timing)
    with pytest.raises(flow.FlowError, match="report_power"):
        flow.power_mw(case("finish.rpt") + case("finish.rpt"))
