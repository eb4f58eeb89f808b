#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
REPORTS = "reports/ihp-sg13g2/mpd_trim_sar/base"
LOGS = "logs/ihp-sg13g2/mpd_trim_sar/base"
CORES = 2


def parse_corner_slack(text):
    """Setup and hold slack of each corner from 6_corner_slack.rpt.

    Every line must parse, and each of CORNERS must give both slacks once.
    """
    slack = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            if corner in slack:
                raise ValueError(f"corner {corner} reported twice")
            slack[corner] = {}
            continue
        if len(words) != 2 or words[0] not in ("setup_slack_ns", "hold_slack_ns") or corner is None:
            raise ValueError(f"line {number} not understood: {line!r}")
        value = float(words[1])
        if not math.isfinite(value):
            raise ValueError(f"line {number}: {words[0]} is {words[1]}")
        if words[0] in slack[corner]:
            raise ValueError(f"{words[0]} of {corner} reported twice")
        slack[corner][words[0]] = value
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if name not in slack.get(corner, {}):
                raise ValueError(f"{name} of corner {corner} missing")
    return slack


def worst_slack(slack, name):
    return min(slack[corner][name] for corner in CORNERS)


DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


def route_violations(metrics_text, drc_report_text):
    """Violations after detailed routing: the route step's count, and at least those its report lists."""
    metrics = json.loads(metrics_text)
    if "detailedroute__route__drc_errors" not in metrics:
        raise ValueError("detailedroute__route__drc_errors missing from the route metrics")
    count = metrics["detailedroute__route__drc_errors"]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"route violation count {count!r} is not a count")
    return max(count, len(DRC_ENTRY.findall(drc_report_text)))


def read_figures(work):
    work = pathlib.Path(work)
    slack = parse_corner_slack((work / REPORTS / "6_corner_slack.rpt").read_text())
    violations = route_violations((work / LOGS / "5_2_route.json").read_text(),
                                  (work / REPORTS / "5_route_drc.rpt").read_text())
    return {
        "route_violations": violations,
        "setup_slack_ns": worst_slack(slack, "setup_slack_ns"),
        "hold_slack_ns": worst_slack(slack, "hold_slack_ns"),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports", help="read the reports of a finished flow in this folder instead of running it")
    args = parser.parse_args()

    if args.reports:
        work = pathlib.Path(args.reports)
    else:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
        run = subprocess.run(["sh", str(ROOT / "flow/run.sh"), str(work), str(CORES)],
                             capture_output=True, text=True, timeout=3600)
        if run.returncode != 0:
            sys.exit(f"flow failed with exit code {run.returncode}\n{run.stdout}{run.stderr}")

    figures = read_figures(work)
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
