import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import flow_report  # noqa: E402
from flow_report import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# route log

def test_route_takes_last_iteration():
    assert flow_report.route_violations(text("flow_route_clean.log")) == 0


def test_route_keeps_violations_left():
    assert flow_report.route_violations(text("flow_route_left.log")) == 3


@pytest.mark.parametrize("name", ["flow_route_garbled.log", "flow_route_unfinished.log", "empty.txt"])
def test_route_unreadable_fails(name):
    with pytest.raises(FlowError):
        flow_report.route_violations(text(name))


# timing reports

def test_corner_known_answer():
    assert flow_report.corner_slacks(text("flow_timing_slow.rpt")) == ("slow", 0.8123, 0.3010)


@pytest.mark.parametrize("order", [("flow_timing_slow.rpt", "flow_timing_fast.rpt"),
                                   ("flow_timing_fast.rpt", "flow_timing_slow.rpt")])
def test_worst_of_corners_in_either_order(order):
    setup, hold = flow_report.worst_slacks([text(name) for name in order])
    assert setup == pytest.approx(0.8123)
    assert hold == pytest.approx(0.1125)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow_report.worst_slacks([text("flow_timing_negative.rpt"), text("flow_timing_fast.rpt")])
    assert setup == pytest.approx(-0.4830)
    assert hold == pytest.approx(0.1125)


def test_one_corner_is_not_enough():
    with pytest.raises(FlowError):
        flow_report.worst_slacks([text("flow_timing_slow.rpt")])


def test_same_corner_twice_fails():
    with pytest.raises(FlowError):
        flow_report.worst_slacks([text("flow_timing_slow.rpt"), text("flow_timing_negative.rpt")])


@pytest.mark.parametrize("name", ["flow_timing_garbled.rpt", "flow_timing_no_hold.rpt", "empty.txt"])
def test_unreadable_timing_fails(name):
    with pytest.raises(FlowError):
        flow_report.worst_slacks([text("flow_timing_slow.rpt"), text(name)])


# session figures

def test_size_known_answer():
    assert flow_report.corner_size(text("flow_session_slow.rpt")) == (1250, 310)


def test_power_known_answer_in_mw():
    assert flow_report.corner_power_mw(text("flow_session_slow.rpt")) == pytest.approx(0.300)
    assert flow_report.corner_power_mw(text("flow_session_fast.rpt")) == pytest.approx(0.500)


def test_derate_takes_the_smaller_side():
    assert flow_report.corner_derate_percent(text("flow_session_slow.rpt")) == pytest.approx(5.0, abs=1e-3)
    assert flow_report.corner_derate_percent(text("flow_session_fast.rpt")) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [("flow_session_slow.rpt", "flow_session_fast.rpt"),
                                   ("flow_session_fast.rpt", "flow_session_slow.rpt")])
def test_session_figures_in_either_order(order):
    values = flow_report.figures(CASES / "flow_route_clean.log", [CASES / name for name in order])
    assert values["setup_slack_ns"] == pytest.approx(2.44)
    assert values["hold_slack_ns"] == pytest.approx(0.093)
    assert values["derate_pct"] == pytest.approx(3.0)
    assert values["power_slow_mw"] == pytest.approx(0.300)
    assert values["power_fast_mw"] == pytest.approx(0.500)
    assert (values["cells"], values["flip_flops"]) == (1250, 310)


@pytest.mark.parametrize("name", ["flow_session_no_power.rpt", "flow_session_garbled_power.rpt",
                                  "flow_session_power_not_summed.rpt", "flow_session_no_derate.rpt",
                                  "flow_session_other_size.rpt", "flow_session_garbled_size.rpt",
                                  "flow_timing_fast.rpt"])
def test_session_figures_unreadable_fail(name):
    with pytest.raises(FlowError):
        flow_report.figures(CASES / "flow_route_clean.log", [CASES / "flow_session_slow.rpt", CASES / name])


# command

def test_command_prints_figures(capsys):
    code = flow_report.main(["--route-log", str(CASES / "flow_route_clean.log"),
                             "--timing", str(CASES / "flow_session_fast.rpt"), str(CASES / "flow_session_slow.rpt")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 2.4400",
        "hold_slack_ns = 0.0930",
        "derate_pct = 3.00",
        "cells = 1250",
        "flip_flops = 310",
        "power_slow_mw = 0.300",
        "power_fast_mw = 0.500",
    ]


def test_command_fails_on_missing_report(capsys):
    code = flow_report.main(["--route-log", str(CASES / "flow_route_clean.log"),
                             "--timing", str(CASES / "flow_session_slow.rpt"), str(CASES / "flow_timing_missing.rpt")])
    assert code != 0
    assert capsys.readouterr().out == ""
