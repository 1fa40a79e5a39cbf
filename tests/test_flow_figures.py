# ============================================================================
# test_flow_figures.py   known-answer tests of the flow bench figures
# ============================================================================
import os

import pytest

import figures
from figures import FigureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name), encoding="utf-8") as handle:
        return handle.read()


def report(setup, hold):
    return (
        "Warning: There is 1 unconstrained endpoint.\n  cmp_clk\n\n"
        f"worst slack max {setup}\nworst slack min {hold}\n"
    )


def run_main(tmp_path, slow, fast, metrics=None, drc=""):
    paths = {}
    for name, text in (("slow.rpt", slow), ("fast.rpt", fast), ("drc.rpt", drc)):
        if text is not None:
            (tmp_path / name).write_text(text)
        paths[name] = str(tmp_path / name)
    metrics_path = metrics or case("flow_route.json")
    return figures.main([
        "--slow", paths["slow.rpt"], "--fast", paths["fast.rpt"],
        "--route-metrics", metrics_path, "--route-drc", paths["drc.rpt"],
    ])


# ----------------------------------------------------------------------------
# Known answers from the routed sequencer
# ----------------------------------------------------------------------------
def test_slack_of_each_corner():
    assert figures.worst_slack(read_case("flow_sta_slow.rpt"), "max") == 4.1727
    assert figures.worst_slack(read_case("flow_sta_slow.rpt"), "min") == 0.3162
    assert figures.worst_slack(read_case("flow_sta_fast.rpt"), "max") == 4.6578
    assert figures.worst_slack(read_case("flow_sta_fast.rpt"), "min") == 0.1024


def test_printed_figures(tmp_path, capsys):
    status = run_main(tmp_path, read_case("flow_sta_slow.rpt"), read_case("flow_sta_fast.rpt"))
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 4.1727",
        "hold_slack_ns = 0.1024",
        "route_violations = 0",
    ]


def test_unfinished_route_counts_its_violations():
    metrics = read_case("flow_route_unfinished.json")
    assert figures.route_violations(metrics, read_case("flow_route_drc.rpt")) == 6


def test_clean_route_has_an_empty_report():
    assert figures.route_violations(read_case("flow_route.json"), "") == 0


# ----------------------------------------------------------------------------
# Worst over both corners, in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.5, 0.9), (3.0, 0.2), 1.5, 0.2),
    ((3.0, 0.2), (1.5, 0.9), 1.5, 0.2),
    ((-0.4, 0.3), (2.0, -0.05), -0.4, -0.05),
    ((2.0, -0.05), (-0.4, 0.3), -0.4, -0.05),
])
def test_worst_corner(slow, fast, setup, hold):
    reports = {"slow": report(*slow), "fast": report(*fast)}
    assert figures.worst_over_corners(reports, "max") == setup
    assert figures.worst_over_corners(reports, "min") == hold


def test_negative_slack_is_printed(tmp_path, capsys):
    assert run_main(tmp_path, report(-0.25, 0.4), report(1.0, -0.0123)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["setup_slack_ns = -0.2500", "hold_slack_ns = -0.0123"]


# ----------------------------------------------------------------------------
# Missing or garbled input fails
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.3\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.3\n",
    "worst slack max INF\nworst slack min 0.3\n",
    "worst slack max nan\nworst slack min 0.3\n",
    "worst slack max 1.0x\nworst slack min 0.3\n",
    "Error: sta.tcl, 12 invalid command name \"report_worst_slack\"\n",
])
def test_bad_timing_report_fails(text):
    with pytest.raises(FigureError):
        figures.worst_over_corners({"slow": report(1.0, 0.3), "fast": text}, "max")


def test_bad_hold_line_fails():
    with pytest.raises(FigureError):
        figures.worst_over_corners({"slow": "worst slack max 1.0\nworst slack min -INF\n"}, "min")


def test_no_corner_fails():
    with pytest.raises(FigureError):
        figures.worst_over_corners({}, "max")


def test_missing_report_fails(tmp_path, capsys):
    assert run_main(tmp_path, report(1.0, 0.3), None) == 1
    assert capsys.readouterr().out == ""


def test_missing_drc_report_fails(tmp_path, capsys):
    assert run_main(tmp_path, report(1.0, 0.3), report(2.0, 0.4), drc=None) == 1
    assert capsys.readouterr().out == ""


def test_missing_metrics_fail(tmp_path, capsys):
    missing = str(tmp_path / "5_2_route.json")
    assert run_main(tmp_path, report(1.0, 0.3), report(2.0, 0.4), metrics=missing) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("metrics", [
    "",
    "{",
    "[0]",
    '{"detailedroute__route__wirelength": 1829}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0.0}',
    '{"detailedroute__route__drc_errors": false}',
])
def test_bad_metrics_fail(metrics):
    with pytest.raises(FigureError):
        figures.route_violations(metrics, "")


def test_report_and_metrics_must_agree():
    with pytest.raises(FigureError):
        figures.route_violations(read_case("flow_route.json"), read_case("flow_route_drc.rpt"))
    with pytest.raises(FigureError):
        figures.route_violations(read_case("flow_route_unfinished.json"), "")


@pytest.mark.parametrize("text", [
    "\tsrcs: net:_017_ net:_022_\n",
    "violation type: Short\n\tbbox = (49.3050, 43.1600) - (49.5050 on Layer Metal2\n",
    "violation type: Short\n\tsrcs: net:_017_\n[ERROR DRT-0001] truncated\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(FigureError):
        figures.count_violations(text)
