import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# SLACK

def test_slack_keeps_its_sign():
    text = case("flow_sta_slow.txt")
    assert flow.worst_slack(text, "max") == pytest.approx(12.3456)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.123)


def test_worst_corner_either_order():
    slow, fast = case("flow_sta_slow.txt"), case("flow_sta_fast.txt")
    setup = [flow.worst_slack(slow, "max"), flow.worst_slack(fast, "max")]
    hold = [flow.worst_slack(slow, "min"), flow.worst_slack(fast, "min")]
    assert flow.worst(setup) == pytest.approx(-0.5)
    assert flow.worst(setup[::-1]) == pytest.approx(-0.5)
    assert flow.worst(hold) == pytest.approx(-0.123)
    assert flow.worst(hold[::-1]) == pytest.approx(-0.123)


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_sta_no_hold.txt"), "min")


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_sta_unconstrained.txt"), "max")


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_sta_twice.txt"), "max")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


# ROUTING AND ANTENNAS

def test_drc_known_count():
    assert flow.drc_violations(case("flow_drc_two.txt"), case("flow_route_two.txt")) == 2


def test_drc_clean():
    assert flow.drc_violations("", case("flow_route_clean.txt")) == 0


def test_drc_report_against_log_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", case("flow_route_two.txt"))


def test_drc_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("flow_drc_garbled.txt"), case("flow_route_clean.txt"))


def test_drc_without_log_count_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antennas_and_size():
    text = case("flow_design.txt")
    assert flow.antenna_violations(text) == 3
    assert flow.design_size(text) == (pytest.approx(154.515), pytest.approx(154.515), 374)


def test_truncated_design_report_fails():
    text = case("flow_design_truncated.txt")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)
    with pytest.raises(flow.FlowError):
        flow.design_size(text)


# FILES AND TOOLS

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_failing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "tool.log", 60, tmp_path, None)


def test_tool_time_out_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "tool.log", 0.5, tmp_path, None)
