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


# ---- whole script --------------------------------------------------------------

def test_missing_flow_gives_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME" in captured.err
