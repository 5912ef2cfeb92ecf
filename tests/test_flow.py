# ============================================================================
# test_flow.py   figures read from the OpenROAD flow's reports
# ============================================================================
from pathlib import Path

import pytest

from dllx4 import flowreports
from dllx4.flowreports import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def metrics(name):
    return flowreports.read_metrics(case(name))


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def test_slack_known_answer_in_ns():
    slacks = flowreports.corner_slacks(case("timing_slow_setup_fast_hold.rpt"))
    assert slacks["slow"]["setup"] == pytest.approx(2.645742, abs=1e-6)
    assert slacks["slow"]["hold"] == pytest.approx(0.049644, abs=1e-6)
    assert slacks["fast"]["setup"] == pytest.approx(2.944768, abs=1e-6)
    assert slacks["fast"]["hold"] == pytest.approx(0.022058, abs=1e-6)


def test_slack_unit_read_from_report():
    slacks = flowreports.corner_slacks(case("timing_unit_ns.rpt"))
    assert slacks["slow"]["setup"] == pytest.approx(2.646, abs=1e-6)
    assert slacks["fast"]["hold"] == pytest.approx(0.022, abs=1e-6)
    assert flowreports.time_unit_ns(case("timing_unit_ns.rpt")) == pytest.approx(1.0)
    assert flowreports.time_unit_ns(case("timing_negative.rpt")) == pytest.approx(1e-3)


def test_negative_slack_keeps_its_sign():
    slacks = flowreports.corner_slacks(case("timing_negative.rpt"))
    assert slacks["slow"]["setup"] == pytest.approx(-0.3125, abs=1e-6)
    assert slacks["slow"]["hold"] == pytest.approx(-0.004, abs=1e-6)
    assert flowreports.worst_slack(slacks, "setup") == (pytest.approx(-0.3125, abs=1e-6), "slow")
    assert flowreports.worst_slack(slacks, "hold") == (pytest.approx(-0.004, abs=1e-6), "slow")


def test_worst_setup_and_hold_in_both_orders():
    first = flowreports.corner_slacks(case("timing_slow_setup_fast_hold.rpt"))
    assert flowreports.worst_slack(first, "setup") == (pytest.approx(2.645742, abs=1e-6), "slow")
    assert flowreports.worst_slack(first, "hold") == (pytest.approx(0.022058, abs=1e-6), "fast")
    second = flowreports.corner_slacks(case("timing_fast_setup_slow_hold.rpt"))
    assert flowreports.worst_slack(second, "setup") == (pytest.approx(1.70025, abs=1e-6), "fast")
    assert flowreports.worst_slack(second, "hold") == (pytest.approx(0.0125, abs=1e-6), "slow")


@pytest.mark.parametrize("name, message", [
    ("timing_missing_hold.rpt",   "hold slack at fast is missing"),
    ("timing_missing_corner.rpt", "corner fast is missing"),
    ("timing_garbled.rpt",        "not a number"),
    ("timing_cut_short.rpt",      "cut short"),
    ("timing_no_unit.rpt",        "time unit"),
    ("timing_stray_line.rpt",     "unexpected line"),
])
def test_incomplete_or_garbled_timing_fails(name, message):
    with pytest.raises(ReportError, match=message):
        flowreports.corner_slacks(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(ReportError):
        flowreports.corner_slacks("")


def test_untimed_corner_fails():
    text = case("timing_slow_setup_fast_hold.rpt").replace(
        "worst slack max 2944.768", "worst slack max 1000000000000000019884624838656.000")
    with pytest.raises(ReportError, match="no path is timed"):
        flowreports.corner_slacks(text)


def test_corner_reported_twice_fails():
    text = case("timing_slow_setup_fast_hold.rpt").replace("corner fast", "corner slow")
    with pytest.raises(ReportError, match="twice"):
        flowreports.corner_slacks(text)


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def test_violations_counted():
    assert flowreports.route_violations(case("route_drc_three.rpt"), metrics("route_metrics_three.json")) == 3


def test_clean_route_reads_zero():
    assert flowreports.route_violations(case("route_drc_empty.rpt"), metrics("route_metrics_zero.json")) == 0


def test_report_and_count_disagreeing_fails():
    with pytest.raises(ReportError, match="counts 0 violations but its report lists 3"):
        flowreports.route_violations(case("route_drc_three.rpt"), metrics("route_metrics_zero.json"))
    with pytest.raises(ReportError, match="counts 3 violations but its report lists 0"):
        flowreports.route_violations(case("route_drc_empty.rpt"), metrics("route_metrics_three.json"))


def test_missing_or_garbled_route_input_fails():
    with pytest.raises(ReportError, match="missing"):
        flowreports.route_violations(None, metrics("route_metrics_zero.json"))
    with pytest.raises(ReportError, match="no violation entry"):
        flowreports.route_violations(case("route_drc_garbled.rpt"), metrics("route_metrics_zero.json"))
    with pytest.raises(ReportError, match="drc_errors"):
        flowreports.route_violations(case("route_drc_empty.rpt"), metrics("route_metrics_no_count.json"))
    with pytest.raises(ReportError, match="not JSON"):
        flowreports.read_metrics('{"detailedroute__route__drc_errors": ')


def test_metric_numbers():
    assert flowreports.metric_number({"area": 138.539}, "area") == pytest.approx(138.539)
    with pytest.raises(ReportError, match="area"):
        flowreports.metric_number({"area": "N/A"}, "area")
    with pytest.raises(ReportError, match="cells"):
        flowreports.metric_number({}, "cells")


# ----------------------------------------------------------------------------
# The flow's own finish report
# ----------------------------------------------------------------------------

def test_finish_slack_read():
    assert flowreports.finish_setup_slack(case("finish.rpt")) == pytest.approx(2645.74)


def test_finish_without_slack_fails():
    with pytest.raises(ReportError, match="no setup slack"):
        flowreports.finish_setup_slack(case("finish_no_slack.rpt"))
    with pytest.raises(ReportError, match="0 worst-slack sections"):
        flowreports.finish_setup_slack("")


def test_finish_must_agree_with_corner_report():
    flowreports.check_finish_agrees(2.645742, 2645.74, 1e-3)
    with pytest.raises(ReportError, match="differs"):
        flowreports.check_finish_agrees(2645.742, 2645.74, 1e-3)
    with pytest.raises(ReportError, match="differs"):
        flowreports.check_finish_agrees(2.645742, 2645.74 / 2, 1e-3)


# ----------------------------------------------------------------------------
# The bench's reading of a run folder
# ----------------------------------------------------------------------------

def lay_out_run(work, drop=None):
    reports = work / "reports" / "asap7" / "dllx4_ctrl" / "base"
    logs = work / "logs" / "asap7" / "dllx4_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        reports / "5_route_drc.rpt":     case("route_drc_three.rpt"),
        reports / "6_corner_timing.rpt": case("timing_slow_setup_fast_hold.rpt"),
        reports / "6_finish.rpt":        case("finish.rpt"),
        logs / "5_2_route.json":         case("route_metrics_three.json"),
        logs / "6_report.json":          '{"finish__design__instance__count__stdcell": 1216, '
                                         '"finish__design__instance__area__stdcell": 138.539}',
    }
    for path, text in files.items():
        if path.name != drop:
            path.write_text(text)


def test_run_folder_read(tmp_path):
    from benches import flow
    lay_out_run(tmp_path)
    figures = flow.read_reports(tmp_path)
    assert figures["violations"] == 3
    assert figures["slacks"]["fast"]["hold"] == pytest.approx(0.022058, abs=1e-6)
    assert figures["finish"] * figures["unit_ns"] == pytest.approx(2.64574, abs=1e-6)
    assert figures["cells"] == 1216
    assert figures["area"] == pytest.approx(138.539)


@pytest.mark.parametrize("drop", ["5_route_drc.rpt", "6_corner_timing.rpt", "6_finish.rpt",
                                  "5_2_route.json", "6_report.json"])
def test_run_folder_missing_report_fails(tmp_path, drop):
    from benches import flow
    lay_out_run(tmp_path, drop)
    with pytest.raises(ReportError, match="missing"):
        flow.read_reports(tmp_path)
