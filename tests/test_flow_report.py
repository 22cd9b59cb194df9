"""Tests of the counter flow's report parser."""

import importlib.util
import shutil
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_report", Path(__file__).parents[1] / "flow/flow_report.py")
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)

CASES = Path(__file__).parent / "cases/flow"


def case(name):
    return (CASES / name).read_text()


# Known answers

def test_known_report_gives_each_corner():
    slacks = flow_report.corner_slacks(case("corners_slow_worse_setup.rpt"))
    assert slacks["slow"]["setup"] == pytest.approx(12.5, abs=1e-6)
    assert slacks["slow"]["hold"] == pytest.approx(0.31, abs=1e-6)
    assert slacks["fast"]["setup"] == pytest.approx(14.0, abs=1e-6)
    assert slacks["fast"]["hold"] == pytest.approx(-0.052, abs=1e-6)


def test_picoseconds_are_scaled_to_nanoseconds():
    slacks = flow_report.corner_slacks(case("corners_picoseconds.rpt"))
    assert slacks["slow"]["setup"] == pytest.approx(12.5, abs=1e-6)
    assert slacks["fast"]["hold"] == pytest.approx(-0.052, abs=1e-6)


# Worst of the two corners

@pytest.mark.parametrize("name, setup_corner, hold_corner", [
    ("corners_slow_worse_setup.rpt", "slow", "fast"),
    ("corners_fast_worse_setup.rpt", "fast", "slow"),
])
def test_worst_corner_is_picked_in_either_order(name, setup_corner, hold_corner):
    slacks = flow_report.corner_slacks(case(name))
    assert slacks[setup_corner]["setup"] == pytest.approx(12.5, abs=1e-6)
    assert slacks[hold_corner]["hold"] == pytest.approx(-0.052, abs=1e-6)
    assert flow_report.worst_over_corners(slacks, "setup") == pytest.approx(12.5, abs=1e-6)
    assert flow_report.worst_over_corners(slacks, "hold") == pytest.approx(-0.052, abs=1e-6)


# Reports that must fail

@pytest.mark.parametrize("name, message", [
    ("corners_missing_section.rpt", "report_checks -path_delay min -scenes fast' is missing"),
    ("corners_garbled_line.rpt", "unreadable line"),
    ("corners_sign_swapped.rpt", "disagrees with its columns"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(flow_report.FlowReportError, match=message):
        flow_report.corner_slacks(case(name))


def test_section_without_endpoint_fails():
    text = case("corners_slow_worse_setup.rpt")
    start = text.index("finish report_checks -path_delay max -scenes fast")
    end = text.index("=" * 74, start)
    emptied = text[:start] + "finish report_checks -path_delay max -scenes fast\n" + "-" * 74 + "\nNo paths found.\n\n" + text[end:]
    with pytest.raises(flow_report.FlowReportError, match="no constrained endpoint"):
        flow_report.corner_slacks(emptied)


def test_verdict_against_sign_fails():
    text = case("corners_slow_worse_setup.rpt").replace("-0.0520 (VIOLATED)", "-0.0520 (MET)")
    with pytest.raises(flow_report.FlowReportError, match="disagrees with its verdict"):
        flow_report.corner_slacks(text)


# Router log

def test_route_violations_after_last_pass():
    assert flow_report.route_violations(case("route_clean.log")) == 0
    assert flow_report.route_violations(case("route_left.log")) == 3


@pytest.mark.parametrize("name, message", [
    ("route_garbled.log", "unreadable violation count"),
    ("route_unfinished.log", "did not complete"),
])
def test_bad_route_log_fails(name, message):
    with pytest.raises(flow_report.FlowReportError, match=message):
        flow_report.route_violations(case(name))


# Cells and area

def test_cell_figures_leave_out_taps():
    figures = flow_report.cell_figures(case("metrics.json"))
    assert figures["cell_count"] == 283 - 77
    assert figures["cell_area_um2"] == pytest.approx(2638.78 - 96.3424)
    assert figures["core_area_um2"] == pytest.approx(6494.98)


def test_missing_metric_fails():
    with pytest.raises(flow_report.FlowReportError, match="finish__design__core__area"):
        flow_report.cell_figures(case("metrics_missing_core.json"))


# Command line

def flow_folders(tmp_path, report, route_log="route_clean.log"):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / report, reports / "6_finish_corners.rpt")
    shutil.copy(CASES / route_log, logs / "5_2_route.log")
    shutil.copy(CASES / "metrics.json", logs / "6_report.json")
    return ["--reports", str(reports), "--logs", str(logs)]


def test_main_prints_figures(tmp_path, capsys):
    assert flow_report.main(flow_folders(tmp_path, "corners_fast_worse_setup.rpt")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 12.5000" in lines
    assert "hold_slack_ns = -0.0520" in lines
    assert "route_violations = 0" in lines
    assert "cell_count = 206" in lines
    assert "core_area_um2 = 6494.98" in lines


@pytest.mark.parametrize("report", ["corners_garbled_line.rpt", "corners_missing_section.rpt"])
def test_main_fails_without_figures(tmp_path, capsys, report):
    assert flow_report.main(flow_folders(tmp_path, report)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "flow report: error" in output.err


def test_main_fails_on_missing_report(tmp_path, capsys):
    arguments = flow_folders(tmp_path, "corners_slow_worse_setup.rpt")
    (tmp_path / "logs" / "5_2_route.log").unlink()
    assert flow_report.main(arguments) == 1
    assert capsys.readouterr().out == ""
