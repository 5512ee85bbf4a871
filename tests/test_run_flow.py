# ==============================================================================
# test_run_flow.py : report parsing of the sequencer's OpenROAD flow
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "flow"))

import run_flow  # noqa: E402

CASES = HERE / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def test_clean_route():
    assert run_flow.parse_route_violations(text("route_clean.json"), text("route_clean_drc.rpt")) == 0


def test_route_with_one_violation():
    assert run_flow.parse_route_violations(text("route_one.json"), text("route_one_drc.rpt")) == 1


def test_route_count_missing():
    with pytest.raises(run_flow.FlowError, match="drc_errors"):
        run_flow.parse_route_violations(text("route_no_count.json"), text("route_clean_drc.rpt"))


def test_route_count_against_report():
    with pytest.raises(run_flow.FlowError, match="lists 1"):
        run_flow.parse_route_violations(text("route_clean.json"), text("route_one_drc.rpt"))


def test_route_metrics_garbled():
    with pytest.raises(run_flow.FlowError, match="not JSON"):
        run_flow.parse_route_violations("{\"detailedroute__route__drc_errors\": ", "")


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
def test_derate_from_final_sdc():
    assert run_flow.parse_derate_pct(text("final.sdc")) == pytest.approx(5.0)


def test_smaller_side_of_derate():
    sdc = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
    assert run_flow.parse_derate_pct(sdc) == pytest.approx(3.0)


def test_derate_missing():
    with pytest.raises(run_flow.FlowError, match="derate"):
        run_flow.parse_derate_pct(text("final_no_derate.sdc"))


def test_derate_one_side_missing():
    with pytest.raises(run_flow.FlowError, match="early and late"):
        run_flow.parse_derate_pct("set_timing_derate -late 1.0500\n")


# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------
def test_corner_slack():
    slack = run_flow.parse_corner_slack(text("corners.rpt"))
    assert slack[("setup", "slow")] == pytest.approx(78.1343)
    assert slack[("hold", "slow")] == pytest.approx(0.6731)
    assert slack[("setup", "fast")] == pytest.approx(79.3684)
    assert slack[("hold", "fast")] == pytest.approx(0.2031)


def test_corner_section_missing():
    with pytest.raises(run_flow.FlowError, match="no hold slack at corner fast"):
        run_flow.parse_corner_slack(text("corners_no_fast_hold.rpt"))


def test_unconstrained_corner():
    report = text("corners.rpt").replace("0.2031", "1000000000000000019884624838656.0000")
    with pytest.raises(run_flow.FlowError, match="no constrained hold path"):
        run_flow.parse_corner_slack(report)


def test_unread_slack():
    report = text("corners.rpt").replace("0.2031", "0.20.31")
    with pytest.raises(run_flow.FlowError, match="unread hold slack"):
        run_flow.parse_corner_slack(report)


# ------------------------------------------------------------------------------
# Figures from a work folder
# ------------------------------------------------------------------------------
def work_folder(root, corners="corners.rpt"):
    placed = {
        ("logs", "5_2_route.json"): "route_clean.json",
        ("reports", "5_route_drc.rpt"): "route_clean_drc.rpt",
        ("results", "6_final.sdc"): "final.sdc",
        ("reports", "6_finish_corners.rpt"): corners,
    }
    for (stage, name), case in placed.items():
        if case is None:
            continue
        folder = run_flow.stage_folder(root, stage)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / name)
    return root


def test_figures(tmp_path):
    figures = run_flow.read_figures(work_folder(tmp_path))
    assert figures == {
        "route_violations": 0,
        "derate_pct": pytest.approx(5.0),
        "setup_slack_slow_ns": pytest.approx(78.1343),
        "hold_slack_slow_ns": pytest.approx(0.6731),
        "setup_slack_fast_ns": pytest.approx(79.3684),
        "hold_slack_fast_ns": pytest.approx(0.2031),
    }


def test_figures_without_corner_report(tmp_path):
    with pytest.raises(run_flow.FlowError, match="missing report"):
        run_flow.read_figures(work_folder(tmp_path, corners=None))


def test_work_folder_in_sources():
    with pytest.raises(run_flow.FlowError, match="sources"):
        run_flow.check_work_folder(run_flow.PROJECT / "rtl", Path("/nonexistent/flow"))


def test_work_folder_under_flow_home(tmp_path):
    with pytest.raises(run_flow.FlowError, match="FLOW_HOME"):
        run_flow.check_work_folder(tmp_path / "work", tmp_path)
