import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def text(name):
    return (CASES / name).read_text()


def run(route_log="route_clean.log", drc_report="drc_clean.rpt", final_report="finish_met.rpt"):
    return flow_figures.main(["--route-log", str(CASES / route_log), "--drc-report", str(CASES / drc_report),
                              "--final-report", str(CASES / final_report), "--corners", "slow", "fast"])


# known answers

def test_routed_block_prints_its_three_figures(capsys):
    assert run() == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 42.040",
        "hold_slack_ns = 0.220",
    ]


def test_last_iteration_gives_the_violations():
    assert flow_figures.route_violations(text("route_left.log"), text("drc_left.rpt")) == 3


# worst of several paths

@pytest.mark.parametrize("name", ["finish_worst_first.rpt", "finish_worst_last.rpt"])
def test_worst_path_is_taken_in_either_order(name):
    setup, hold = flow_figures.timing(text(name), ["slow", "fast"])
    assert setup == pytest.approx(1.25)
    assert hold == pytest.approx(0.15)


# signs

def test_violated_slack_stays_negative():
    setup, hold = flow_figures.timing(text("finish_violated.rpt"), ["slow", "fast"])
    assert setup == pytest.approx(-0.37)
    assert hold == pytest.approx(flow_figures.SMALLEST_VIOLATION_NS)


def test_violated_slack_with_a_positive_value_fails():
    with pytest.raises(flow_figures.ReportError, match="violated"):
        flow_figures.timing(text("finish_wrong_sign.rpt"), ["slow", "fast"])


# missing or garbled reports

@pytest.mark.parametrize("name, message", [
    ("finish_no_min.rpt", "no section"),
    ("finish_no_paths.rpt", "no slack"),
    ("finish_slow_only.rpt", "corner fast"),
])
def test_incomplete_final_report_fails(name, message):
    with pytest.raises(flow_figures.ReportError, match=message):
        flow_figures.timing(text(name), ["slow", "fast"])


def test_unfinished_route_fails():
    with pytest.raises(flow_figures.ReportError, match="completed"):
        flow_figures.route_violations(text("route_cut.log"), text("drc_clean.rpt"))


def test_log_and_drc_report_must_agree():
    with pytest.raises(flow_figures.ReportError, match="lists 0"):
        flow_figures.route_violations(text("route_left.log"), text("drc_clean.rpt"))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow_figures.ReportError, match="no violation count"):
        flow_figures.route_violations(text("finish_met.rpt"), text("drc_clean.rpt"))


def test_missing_report_exits_non_zero(capsys):
    assert run(final_report="absent.rpt") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "absent.rpt" in captured.err
