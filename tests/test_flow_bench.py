import json
import shutil
from pathlib import Path

import pytest

from donbridge import flow_bench
from donbridge.flow_bench import FlowError

CASES = Path(__file__).parent / "cases" / "flow"
PS = 9.999999960041972e-13


def work_tree(tmp_path, corner_text=None, final=None, route=None, drc_text=None):
    """A finished flow's folder with the known-answer reports, any of them replaced."""
    reports = tmp_path / "reports" / flow_bench.STAGE_PATH
    logs = tmp_path / "logs" / flow_bench.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "6_corner_slack.rpt", reports)
    shutil.copy(CASES / "5_route_drc.rpt", reports)
    shutil.copy(CASES / "6_report.json", logs)
    shutil.copy(CASES / "5_2_route.json", logs)
    if corner_text is not None:
        (reports / "6_corner_slack.rpt").write_text(corner_text)
    if drc_text is not None:
        (reports / "5_route_drc.rpt").write_text(drc_text)
    if final is not None:
        (logs / "6_report.json").write_text(final if isinstance(final, str) else json.dumps(final))
    if route is not None:
        (logs / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route))
    return tmp_path


def corner_text(slow_setup, slow_hold, fast_setup, fast_hold, unit=PS):
    return (f"time_unit_s {unit}\nslow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n")


# KNOWN ANSWER

def test_known_answer(tmp_path):
    found = flow_bench.figures(work_tree(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(0.0125, rel=1e-6)
    assert found["setup_corner"] == "slow"
    assert found["hold_slack_ns"] == pytest.approx(0.00475, rel=1e-6)
    assert found["hold_corner"] == "fast"
    assert found["route_violations"] == 2


def test_slack_in_ns_units_is_not_scaled_again(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_text(corner_text(0.5, 0.02, 0.9, 0.01, unit=1e-9))
    slack, unit_s = flow_bench.read_corner_slack(path)
    assert unit_s == 1e-9
    assert slack["slow"]["setup"] == pytest.approx(0.5)
    assert slack["fast"]["hold"] == pytest.approx(0.01)


# WORST OF THE CORNERS

@pytest.mark.parametrize("slow, fast, expected, corner", [
    (-30.0, 45.0, -0.030, "slow"),
    (45.0, -30.0, -0.030, "fast"),
    (20.0, 7.0, 0.007, "fast"),
    (7.0, 20.0, 0.007, "slow"),
])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_corner_is_picked_in_either_order(tmp_path, check, slow, fast, expected, corner):
    values = {"slow_setup": 100.0, "slow_hold": 100.0, "fast_setup": 100.0, "fast_hold": 100.0}
    values[f"slow_{check}"] = slow
    values[f"fast_{check}"] = fast
    path = tmp_path / "corners.rpt"
    path.write_text(corner_text(**values))
    slack, _ = flow_bench.read_corner_slack(path)
    assert flow_bench.worst(slack, check) == (pytest.approx(expected, rel=1e-6), corner)


def test_metric_in_other_units_disagrees(tmp_path):
    # The flow's ws metric read as ns where it is ps is off by a factor of 1000.
    final = json.loads((CASES / "6_report.json").read_text())
    final["finish__timing__setup__ws"] = 0.0125
    with pytest.raises(FlowError, match="setup__ws"):
        flow_bench.figures(work_tree(tmp_path, final=final))


def test_metric_that_misses_a_corner_disagrees(tmp_path):
    final = json.loads((CASES / "6_report.json").read_text())
    final["finish__timing__hold__ws"] = 31.25
    with pytest.raises(FlowError, match="hold__ws"):
        flow_bench.figures(work_tree(tmp_path, final=final))


# ROUTE VIOLATIONS

def test_clean_route(tmp_path):
    route = json.loads((CASES / "5_2_route.json").read_text())
    route[flow_bench.DRC_METRIC] = 0
    found = flow_bench.figures(work_tree(tmp_path, route=route, drc_text=""))
    assert found["route_violations"] == 0


@pytest.mark.parametrize("count, text", [(2, ""), (0, None), (3, None)])
def test_route_count_and_markers_must_agree(tmp_path, count, text):
    route = json.loads((CASES / "5_2_route.json").read_text())
    route[flow_bench.DRC_METRIC] = count
    with pytest.raises(FlowError, match="violations"):
        flow_bench.figures(work_tree(tmp_path, route=route, drc_text=text))


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("name", ["reports/6_corner_slack.rpt", "reports/5_route_drc.rpt",
                                  "logs/6_report.json", "logs/5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    work = work_tree(tmp_path)
    folder, file = name.split("/")
    (work / folder / flow_bench.STAGE_PATH / file).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow_bench.figures(work)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 12.5\nslow hold 31.25\nfast setup 160.0\nfast hold 4.75\n",
    corner_text(12.5, 31.25, 160.0, 4.75).replace("fast hold 4.75\n", ""),
    corner_text(12.5, 31.25, 160.0, 4.75) + "fast hold 3.0\n",
    corner_text(12.5, 31.25, "INF", 4.75),
    corner_text(12.5, "-nan", 160.0, 4.75),
    corner_text(12.5, "31.25ps", 160.0, 4.75),
    corner_text(12.5, 31.25, 160.0, 4.75) + "worst slack max 12.5\n",
    corner_text(12.5, 31.25, 160.0, 4.75, unit=1.0),
])
def test_garbled_corner_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        flow_bench.figures(work_tree(tmp_path, corner_text=text))


@pytest.mark.parametrize("final", ["{\"finish__timing__setup__ws\": 12.5", "[]",
                                   {"finish__timing__hold__ws": 4.75},
                                   {"finish__timing__setup__ws": "12.5", "finish__timing__hold__ws": 4.75}])
def test_garbled_final_metrics_fail(tmp_path, final):
    with pytest.raises(FlowError):
        flow_bench.figures(work_tree(tmp_path, final=final))


@pytest.mark.parametrize("route", ["", {"detailedroute__route__wirelength": 9650},
                                   {flow_bench.DRC_METRIC: 2.5}, {flow_bench.DRC_METRIC: -1},
                                   {flow_bench.DRC_METRIC: True}])
def test_garbled_route_metrics_fail(tmp_path, route):
    with pytest.raises(FlowError):
        flow_bench.figures(work_tree(tmp_path, route=route))


@pytest.mark.parametrize("stage", ["finish", "grt"])
def test_flow_failure_fails(tmp_path, monkeypatch, stage):
    class Stopped:
        returncode = 2

    monkeypatch.setattr(flow_bench.subprocess, "run", lambda *args, **kwargs: Stopped())
    with pytest.raises(FlowError, match="exit code 2"):
        flow_bench.run_flow(tmp_path / "flow", tmp_path / "flow.log", stage)


# SLACK AFTER GLOBAL ROUTING

def grt_tree(tmp_path, corner_text=None, metrics=None):
    """A flow stopped after global routing, with the known-answer reports, either replaced."""
    reports, logs = flow_bench.folders(tmp_path)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "5_1_corner_slack.rpt", reports)
    shutil.copy(CASES / "5_1_grt.json", logs)
    if corner_text is not None:
        (reports / "5_1_corner_slack.rpt").write_text(corner_text)
    if metrics is not None:
        (logs / "5_1_grt.json").write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    return tmp_path


def grt_metrics(setup, hold):
    return {"globalroute__timing__setup__ws": setup, "globalroute__timing__hold__ws": hold}


def test_grt_known_answer(tmp_path):
    found = flow_bench.grt_figures(grt_tree(tmp_path))
    assert found == {"setup_slack_ns": pytest.approx(0.03625, rel=1e-6), "setup_corner": "slow"}


@pytest.mark.parametrize("slow, fast, expected, corner", [
    (-568.5, 36.2, -0.5685, "slow"),
    (36.2, -568.5, -0.5685, "fast"),
    (90.0, 36.2, 0.0362, "fast"),
    (36.2, 90.0, 0.0362, "slow"),
])
def test_grt_worst_corner_is_picked_in_either_order(tmp_path, slow, fast, expected, corner):
    work = grt_tree(tmp_path, corner_text=corner_text(slow, 41.0, fast, 2.5),
                    metrics=grt_metrics(min(slow, fast), 2.5))
    found = flow_bench.grt_figures(work)
    assert found == {"setup_slack_ns": pytest.approx(expected, rel=1e-6), "setup_corner": corner}


def test_grt_reads_its_own_stage(tmp_path):
    # The final report's metric names and file do not stand in for those of global routing.
    work = grt_tree(tmp_path, metrics={"finish__timing__setup__ws": 36.25, "finish__timing__hold__ws": 2.5})
    with pytest.raises(FlowError, match="globalroute__timing__setup__ws"):
        flow_bench.grt_figures(work)


@pytest.mark.parametrize("metrics", [grt_metrics(0.03625, 2.5), grt_metrics(187.5, 2.5),
                                     grt_metrics(36.25, 41.0)])
def test_grt_metric_that_disagrees_fails(tmp_path, metrics):
    with pytest.raises(FlowError, match="globalroute"):
        flow_bench.grt_figures(grt_tree(tmp_path, metrics=metrics))


@pytest.mark.parametrize("name", ["reports/5_1_corner_slack.rpt", "logs/5_1_grt.json"])
def test_grt_missing_report_fails(tmp_path, name):
    work = grt_tree(tmp_path)
    folder, file = name.split("/")
    (work / folder / flow_bench.STAGE_PATH / file).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow_bench.grt_figures(work)


@pytest.mark.parametrize("text", [
    "",
    corner_text(36.25, 41.0, 187.5, 2.5).replace("slow setup 36.25\n", ""),
    corner_text(36.25, 41.0, 187.5, 2.5).replace("fast setup 187.5\n", ""),
    corner_text(36.25, 41.0, 187.5, 2.5).replace("fast", "typical"),
    corner_text("INF", 41.0, 187.5, 2.5),
    corner_text(36.25, 41.0, "-inf", 2.5),
    corner_text("nan", 41.0, 187.5, 2.5),
    corner_text(36.25, 41.0, "187.5ps", 2.5),
    corner_text(36.25, 41.0, 187.5, 2.5, unit="ps"),
])
def test_grt_garbled_corner_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        flow_bench.grt_figures(grt_tree(tmp_path, corner_text=text))


@pytest.mark.parametrize("metrics", ["", "{\"globalroute__timing__setup__ws\": 36.25",
                                     {"globalroute__timing__setup__ws": "36.25",
                                      "globalroute__timing__hold__ws": 2.5}])
def test_grt_garbled_metrics_fail(tmp_path, metrics):
    with pytest.raises(FlowError):
        flow_bench.grt_figures(grt_tree(tmp_path, metrics=metrics))


def test_flow_stops_at_the_stage_asked(tmp_path, monkeypatch):
    commands = []

    class Done:
        returncode = 0

    monkeypatch.setattr(flow_bench.subprocess, "run", lambda command, **kwargs: commands.append(command) or Done())
    flow_bench.run_flow(tmp_path / "flow", tmp_path / "flow.log", "grt")
    assert commands[0][-1] == "FLOW_STAGE=grt"
    assert commands[0][2:4] == [str(flow_bench.ROOT), "flow"]
