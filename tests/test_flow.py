"""The flow bench's report readers: known answers, and reports that must be refused."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
CORNERS = ("slow", "fast")

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_run)


def read(name):
    return (CASES / name).read_text()


def test_corners_follow_the_config():
    assert flow_run.corners_from_config(flow_run.CONFIG.read_text()) == CORNERS


def test_known_run():
    found = flow_run.figures(CASES / "clean", CASES / "clean", CORNERS)
    assert found == {"setup_slack_ns": pytest.approx(2.462705664657792),
                     "hold_slack_ns": pytest.approx(0.22146551885885946), "violations": 0}
    assert flow_run.format_figures(found) == [
        "setup_slack_ns = 2.4627", "hold_slack_ns = 0.2215", "violations = 0"]


@pytest.mark.parametrize("name, setup, hold", [("corners_slow_worse.rpt", 1.2031, 0.0512),
                                               ("corners_fast_worse.rpt", 0.8820, 0.1875)])
def test_worst_corner_is_picked(name, setup, hold):
    slacks = flow_run.parse_corner_slacks(read(name))
    assert flow_run.worst_slacks(slacks, CORNERS) == (setup, hold)


def test_missing_corner_is_refused():
    slacks = flow_run.parse_corner_slacks(read("corners_no_fast.rpt"))
    with pytest.raises(flow_run.FlowError, match="fast setup, fast hold"):
        flow_run.worst_slacks(slacks, CORNERS)


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_untimed.rpt"])
def test_bad_corner_report_is_refused(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_corner_slacks(read(name))


def test_drc_report():
    assert flow_run.count_drc_report(read("drc_two.rpt")) == 2
    assert flow_run.count_drc_report("") == 0
    with pytest.raises(flow_run.FlowError):
        flow_run.count_drc_report(read("drc_garbled.rpt"))


def test_bad_metrics_are_refused():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_metrics(read("metrics_truncated.json"), "5_2_route.json")
    with pytest.raises(flow_run.FlowError):
        flow_run.metric({"detailedroute__route__drc_errors": "0"},
                        "detailedroute__route__drc_errors", "5_2_route.json")


@pytest.mark.parametrize("change", ["drop_drc_report", "other_slacks", "other_drc_count"])
def test_incomplete_run_is_refused(tmp_path, change):
    run = tmp_path / "run"
    shutil.copytree(CASES / "clean", run)
    if change == "drop_drc_report":
        (run / "5_route_drc.rpt").unlink()
    elif change == "other_slacks":
        # the flow's all-corner figure no longer matches the corners read
        (run / "6_finish_corners.rpt").write_text(read("corners_slow_worse.rpt"))
    else:
        (run / "5_route_drc.rpt").write_text(read("drc_two.rpt"))
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(run, run, CORNERS)


def test_venv_leaves_the_flows_path(tmp_path):
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True)
    (venv / "pyvenv.cfg").write_text("home = /usr/bin\n")
    path = f"{venv / 'bin'}:/usr/local/bin:/usr/bin"
    assert flow_run.without_venvs(path) == "/usr/local/bin:/usr/bin"
