"""Flow report and metric reading"""

import json
import shutil
from pathlib import Path

import pytest

from idac8 import flow

CASES = Path(__file__).parent / "cases" / "flow"


def copy_case(name, folder):
    target = folder / name
    shutil.copytree(CASES / name, target)
    return target


# known figures

def test_slow_setup_and_fast_hold_are_worst():
    slacks, result = flow.figures(CASES / "slow_setup", CASES / "slow_setup")
    assert slacks["fast"]["setup_slack_ns"] == pytest.approx(5.5633)
    assert result["setup_slack_ns"] == pytest.approx(5.0785)
    assert result["hold_slack_ns"] == pytest.approx(0.1318)
    assert result["route_violations"] == 0


def test_fast_setup_and_slow_hold_are_worst():
    _, result = flow.figures(CASES / "fast_setup", CASES / "fast_setup")
    assert result["setup_slack_ns"] == pytest.approx(-0.042)
    assert result["hold_slack_ns"] == pytest.approx(-0.015)
    assert result["route_violations"] == 3


def test_worst_names_its_corner():
    slacks = flow.read_corner_slack(CASES / "fast_setup" / "6_corner_slack.rpt")
    assert flow.worst(slacks, "setup_slack_ns") == (pytest.approx(-0.042), "fast")
    assert flow.worst(slacks, "hold_slack_ns") == (pytest.approx(-0.015), "slow")


# missing reports and metrics

@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_report.json", "5_2_route.json"])
def test_missing_file_raises(tmp_path, name):
    case = copy_case("slow_setup", tmp_path)
    (case / name).unlink()
    with pytest.raises(flow.FlowError, match="was not written"):
        flow.figures(case, case)


def test_missing_corner_raises(tmp_path):
    case = copy_case("slow_setup", tmp_path)
    report = case / "6_corner_slack.rpt"
    lines = report.read_text().splitlines()
    report.write_text("\n".join(line for line in lines if not line.startswith("fast hold")))
    with pytest.raises(flow.FlowError, match="no hold_slack_ns for the fast corner"):
        flow.figures(case, case)


@pytest.mark.parametrize("key", ["finish__timing__hold__ws", "detailedroute__route__drc_errors"])
def test_missing_metric_raises(tmp_path, key):
    case = copy_case("slow_setup", tmp_path)
    for name in ("6_report.json", "5_2_route.json"):
        path = case / name
        metrics = json.loads(path.read_text())
        metrics.pop(key, None)
        path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match=key):
        flow.figures(case, case)


# garbled reports and metrics

def test_garbled_slack_raises():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_corner_slack(CASES / "garbled" / "6_corner_slack.rpt")


def test_garbled_route_count_raises():
    metrics = flow.read_metrics(CASES / "garbled" / "5_2_route.json")
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_violations(metrics, "5_2_route.json")


@pytest.mark.parametrize("line", [
    "slow setup_slack_ns 1e30",
    "slow setup_slack_ns nan",
    "slow setup_slack_ns 5.0785 ns",
    "typical setup_slack_ns 5.0785",
    "slow slack 5.0785",
    "slow hold_slack_ns 0.2084",
])
def test_bad_corner_line_raises(tmp_path, line):
    case = copy_case("slow_setup", tmp_path)
    report = case / "6_corner_slack.rpt"
    report.write_text(report.read_text() + line + "\n")
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(report)


def test_unreadable_metrics_raise(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 5.07')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metrics(path)


def test_metric_as_text_raises():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.metric({"finish__timing__setup__ws": "5.07"}, "finish__timing__setup__ws", "6_report.json")


def test_report_against_metric_raises(tmp_path):
    case = copy_case("slow_setup", tmp_path)
    path = case / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__setup__ws"] = 4.9
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="corner report gives"):
        flow.figures(case, case)


# run without a folder

def test_unset_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# setup and hold at the d pins

def test_pin_times_from_the_input_slack_and_the_constraints():
    pins = flow.pin_times(CASES / "slow_setup")
    assert flow.input_constraints() == (20.0, 6.0, 0.5)
    assert pins["slow"]["setup_ns"] == pytest.approx(20.0 - 6.0 - 13.279)
    assert pins["slow"]["hold_ns"] == pytest.approx(0.5 - 0.2084)
    assert pins["fast"]["setup_ns"] == pytest.approx(20.0 - 6.0 - 13.6616)
    assert pins["fast"]["hold_ns"] == pytest.approx(0.5 - 0.325)


def test_pin_times_need_the_input_slack_report():
    with pytest.raises(flow.FlowError, match="6_input_slack.rpt was not written"):
        flow.pin_times(CASES / "fast_setup")


def test_input_slack_report_takes_only_its_own_figures(tmp_path):
    report = tmp_path / "6_input_slack.rpt"
    report.write_text((CASES / "slow_setup" / "6_input_slack.rpt").read_text() + "slow setup_slack_ns 5.0\n")
    with pytest.raises(flow.FlowError, match="unknown corner or figure"):
        flow.pin_times(tmp_path)


@pytest.mark.parametrize("change", [("set_input_delay -min 0.5", "set_input_delay -min x"),
                                    ("set clk_period 20.0", "set period 20.0"),
                                    ("set_input_delay -max 6.0 -clock clk $data_inputs\n", "")])
def test_constraints_without_their_input_delays_raise(tmp_path, change):
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(flow.SDC.read_text().replace(*change))
    with pytest.raises(flow.FlowError):
        flow.input_constraints(sdc)
