import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRC_METRIC = "detailedroute__route__drc_errors"
STAGE_PATH = Path("asap7") / "tx_top" / "base"

# The metric is rounded by the flow, the corner report is not.
AGREEMENT_NS = 1e-4


class FlowError(RuntimeError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} (no path was timed)")
    return value


def read_corner_slack(path):
    """{corner: {"setup": ns, "hold": ns}} from the corner report of the final timing, and its time unit in s."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    unit_s = None
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path.name}:{number}"
        if not words:
            continue
        if words[0] == "time_unit_s" and len(words) == 2:
            unit_s = _number(words[1], where)
            if not 1e-15 <= unit_s <= 1e-6:
                raise FlowError(f"{where}: time unit of {unit_s} s")
        elif len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS:
            if words[1] in slack.get(words[0], {}):
                raise FlowError(f"{where}: {words[0]} {words[1]} is given twice")
            slack.setdefault(words[0], {})[words[1]] = _number(words[2], where)
        else:
            raise FlowError(f"{where}: unexpected line '{line}'")
    if unit_s is None:
        raise FlowError(f"{path} gives no time unit")
    for corner in CORNERS:
        for check in CHECKS:
            if check not in slack.get(corner, {}):
                raise FlowError(f"{path} has no {check} slack at the {corner} corner")
    return {corner: {check: value * unit_s * 1e9 for check, value in checks.items()}
            for corner, checks in slack.items()}, unit_s


def worst(slack, check):
    """The least slack of one check over the corners, in ns, and the corner it comes from."""
    corner = min(CORNERS, key=lambda name: slack[name][check])
    return slack[corner][check], corner


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} cannot be read: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, where):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where} has no number for {key}")
    return value


def check_agreement(slack, metrics, unit_s, where, stage="finish"):
    """The flow's own worst slack of a stage must be the least of the corner figures."""
    for check in CHECKS:
        key = f"{stage}__timing__{check}__ws"
        flow_ns = metric(metrics, key, where) * unit_s * 1e9
        least, _ = worst(slack, check)
        if abs(flow_ns - least) > AGREEMENT_NS:
            raise FlowError(f"{where}: {key} is {flow_ns:.4f} ns, the corners give {least:.4f} ns")


def count_markers(path):
    """Violations listed in the detailed router's marker report; the report holds none when clean."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


def route_violations(metrics, drc_report, where):
    count = metric(metrics, DRC_METRIC, where)
    if count != int(count) or count < 0:
        raise FlowError(f"{where}: {DRC_METRIC} = {count}")
    markers = count_markers(drc_report)
    if markers != count:
        raise FlowError(f"{where} counts {int(count)} violations, {Path(drc_report).name} lists {markers}")
    return int(count)


def folders(work):
    work = Path(work)
    return work / "reports" / STAGE_PATH, work / "logs" / STAGE_PATH


def figures(work):
    """setup_slack_ns, hold_slack_ns and route_violations from a finished flow in work."""
    reports, logs = folders(work)
    slack, unit_s = read_corner_slack(reports / "6_corner_slack.rpt")
    final = read_metrics(logs / "6_report.json")
    check_agreement(slack, final, unit_s, "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    found = {}
    for check in CHECKS:
        value, corner = worst(slack, check)
        found[f"{check}_slack_ns"] = value
        found[f"{check}_corner"] = corner
    found["route_violations"] = route_violations(route, reports / "5_route_drc.rpt", "5_2_route.json")
    return found


def grt_figures(work):
    """setup_slack_ns after global routing, from a flow that stopped there in work."""
    reports, logs = folders(work)
    slack, unit_s = read_corner_slack(reports / "5_1_corner_slack.rpt")
    check_agreement(slack, read_metrics(logs / "5_1_grt.json"), unit_s, "5_1_grt.json", "globalroute")
    value, corner = worst(slack, "setup")
    return {"setup_slack_ns": value, "setup_corner": corner}


# ORFS target and reader of each stage that a bench stops at
STAGES = {"finish": figures, "grt": grt_figures}


def run_flow(work, log, stage="finish"):
    """Run the project's flow target into work up to stage; returns CPU and wall seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["make", "-C", str(ROOT), "flow", f"FLOW_WORK={work}", f"FLOW_STAGE={stage}"],
                                stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode} (see {log})")
    return cpu, time.monotonic() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", choices=STAGES, default="finish", help="the ORFS target the flow stops at")
    stage = parser.parse_args().stage
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is unset (run through `signoff sim signoff/tx.toml flow`)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    cpu, wall = run_flow(work, folder / "flow.log", stage)
    found = STAGES[stage](work)
    corners = [f"worst {check} at the {found.pop(f'{check}_corner')} corner"
               for check in CHECKS if f"{check}_corner" in found]
    print(f"flow up to {stage}: {', '.join(corners)}", file=sys.stderr)
    found["flow_cpu_s"] = cpu
    found["flow_wall_s"] = wall
    for name, value in found.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
