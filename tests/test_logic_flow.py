# ==============================================================================
# test_logic_flow.py   Report reading of the flow script
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import logic_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---- routing DRC ---------------------------------------------------------------

def test_three_violations_counted():
    count = logic_flow.route_violations(case("logic_flow_drc_three.rpt"), case("logic_flow_drc_three.log"))
    assert count == 3


def test_empty_report_of_a_finished_check_is_clean():
    assert logic_flow.route_violations("", case("logic_flow_drc_clean.log")) == 0


def test_check_without_marker_count_fails():
    log = case("logic_flow_drc_clean.log").replace("drc_markers = 0\n", "")
    with pytest.raises(logic_flow.FlowError, match="marker count"):
        logic_flow.route_violations("", log)


def test_report_disagreeing_with_check_fails():
    with pytest.raises(logic_flow.FlowError, match="lists 3"):
        logic_flow.route_violations(case("logic_flow_drc_three.rpt"), case("logic_flow_drc_clean.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(logic_flow.FlowError, match="missing"):
        logic_flow.need(tmp_path / "route_drc.rpt")


# ---- slack ---------------------------------------------------------------------

def test_hold_worse_than_setup():
    assert logic_flow.worst_slack(case("logic_flow_timing_hold.log")) == pytest.approx(0.9351)


def test_setup_worse_than_hold():
    assert logic_flow.worst_slack(case("logic_flow_timing_setup.log")) == pytest.approx(-0.125)


def test_garbled_slack_fails():
    with pytest.raises(logic_flow.FlowError, match="unreadable min"):
        logic_flow.worst_slack(case("logic_flow_timing_garbled.log"))


def test_untimed_design_fails():
    with pytest.raises(logic_flow.FlowError, match="nothing was timed"):
        logic_flow.worst_slack(case("logic_flow_timing_untimed.log"))


def test_missing_hold_line_fails():
    log = case("logic_flow_timing_hold.log").replace("worst slack min 0.9351\n", "")
    with pytest.raises(logic_flow.FlowError, match="worst slack min"):
        logic_flow.worst_slack(log)


def test_repeated_slack_line_fails():
    log = case("logic_flow_timing_hold.log") * 2
    with pytest.raises(logic_flow.FlowError, match="found 2"):
        logic_flow.worst_slack(log)


# ---- gate-level simulation -------------------------------------------------------

def test_simulation_of_twenty_conversions_accepted():
    logic_flow.simulation_summary(case("logic_flow_sim_conversion.log"), 20, 200)


def test_wrong_code_fails():
    log = case("logic_flow_sim_conversion.log").replace("wrong_codes 0", "wrong_codes 1")
    with pytest.raises(logic_flow.FlowError, match="1 wrong"):
        logic_flow.simulation_summary(log, 20, 200)


def test_short_window_fails():
    with pytest.raises(logic_flow.FlowError, match="not 21 and 210"):
        logic_flow.simulation_summary(case("logic_flow_sim_conversion.log"), 21, 210)


def test_unfinished_simulation_fails():
    log = case("logic_flow_sim_conversion.log").splitlines()[0]
    with pytest.raises(logic_flow.FlowError, match="no summary"):
        logic_flow.simulation_summary(log, 20, 200)


# ---- power ---------------------------------------------------------------------

def test_conversion_power_read():
    power = logic_flow.power_split(case("logic_flow_power_conversion.log"))
    assert power["total"] == pytest.approx(2.4640e-6)
    assert power["internal"] == pytest.approx(1.4602e-6)
    assert power["switching"] == pytest.approx(1.0031e-6)
    assert power["leakage"] == pytest.approx(7.2237e-10)
    assert power["clock"] == pytest.approx(8.1877e-7)


def test_idle_power_without_switching_read():
    power = logic_flow.power_split(case("logic_flow_power_idle.log"))
    assert power["total"] == pytest.approx(3.1594e-8)
    assert power["switching"] == 0


def test_missing_power_report_fails():
    with pytest.raises(logic_flow.FlowError, match="found 0"):
        logic_flow.power_split(case("logic_flow_power_missing.log"))


def test_garbled_power_report_fails():
    with pytest.raises(logic_flow.FlowError, match="unreadable 'Total'"):
        logic_flow.power_split(case("logic_flow_power_garbled.log"))


def test_parts_not_adding_up_fail():
    log = case("logic_flow_power_conversion.log").replace("2.4640e-06 100.0%", "3.4640e-06 100.0%")
    with pytest.raises(logic_flow.FlowError, match="add up"):
        logic_flow.power_split(log)


def test_zero_power_fails():
    log = case("logic_flow_power_idle.log").replace(
        "Total                3.0882e-08 0.0000e+00 7.1123e-10 3.1594e-08 100.0%",
        "Total                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00 100.0%")
    with pytest.raises(logic_flow.FlowError, match="no power"):
        logic_flow.power_split(log)


def test_every_pin_annotated():
    assert logic_flow.activity_annotation(case("logic_flow_power_conversion.log")) == 563


def test_missed_scope_fails():
    with pytest.raises(logic_flow.FlowError, match="scope missed"):
        logic_flow.activity_annotation(case("logic_flow_power_unannotated.log"))


def test_pins_without_activity_fail():
    log = case("logic_flow_power_conversion.log").replace("unannotated     0", "unannotated     4")
    with pytest.raises(logic_flow.FlowError, match="4 pins"):
        logic_flow.activity_annotation(log)


# ---- whole script --------------------------------------------------------------

def test_missing_flow_gives_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME" in captured.err
