# ----------------------------------------------------------------------------
# flow.py    Sequencer flow figures: slack and violations
# ----------------------------------------------------------------------------
"""Runs the stock flow of lulvox_seq through scripts/flow.sh in the run
folder and reads the worst setup and hold slack over the slow and fast
corners, and the routing DRC and antenna violations, from its reports.
Run as ``python3 -m lulvox.flow``."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# ---------------------------------------------------------------- reports
ROOT        = Path(__file__).resolve().parent.parent
FLOW        = ROOT / "scripts/flow.sh"
CORNERS     = ("slow", "fast")
CHECKS      = ("setup", "hold")
ROUTE_LOG   = "logs/ihp-sg13g2/lulvox_seq/base/5_2_route.log"
REPORT_LOG  = "report.log"
FLOW_LIMIT_S = 1200   # guard against a hung tool, four times the flow's aim

HEADER      = re.compile(r"^slack (setup|hold) (\w+)\s*$")
SLACK       = re.compile(r"^\s*clk\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")
ROUTE_DRC   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
ANTENNA     = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations")


class FlowError(Exception):
    """The flow or its reports cannot give the figures."""


# ---------------------------------------------------------------- parsing
def slacks(text):
    """Slack of each (check, corner) from the report's slack_only tables."""
    found, current = {}, None
    for line in text.splitlines():
        header = HEADER.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in found:
                raise FlowError(f"{current[0]} slack at {current[1]} reported twice")
            continue
        slack = SLACK.match(line)
        if slack and current:
            value = float(slack.group(1))
            if not math.isfinite(value):
                raise FlowError(f"{current[0]} slack at {current[1]} is not finite")
            found[current] = value
            current = None
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in found:
                raise FlowError(f"no {check} slack at the {corner} corner in the report")
    return found


def route_violations(text):
    """Violations left by the detailed router, from its last count."""
    counts = ROUTE_DRC.findall(text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])


def antenna_violations(text):
    """Net and pin antenna violations of the final check."""
    counts = {kind: int(count) for _, count, kind in ANTENNA.findall(text)}
    for kind in ("net", "pin"):
        if kind not in counts:
            raise FlowError(f"the report gives no antenna {kind} count")
    return counts["net"] + counts["pin"]


def figures(work):
    work = Path(work)
    texts = {}
    for name in (REPORT_LOG, ROUTE_LOG):
        path = work / name
        if not path.is_file():
            raise FlowError(f"missing report {path}")
        texts[name] = path.read_text()
    found = slacks(texts[REPORT_LOG])
    return {
        "setup_slack_ns": min(found["setup", corner] for corner in CORNERS),
        "hold_slack_ns": min(found["hold", corner] for corner in CORNERS),
        "violations": route_violations(texts[ROUTE_LOG]) + antenna_violations(texts[REPORT_LOG]),
    }


# ---------------------------------------------------------------- command line
def plain(text):
    """Tool output with no line that reads as a figure."""
    return text.replace(" = ", ": ")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lulvox.flow")
    parser.add_argument("--reports", help="read the reports of an earlier run in this folder, run nothing")
    parser.add_argument("--work", help="run the flow under WORK/flow (default: $SIGNOFF_DIR, else build)")
    args = parser.parse_args(argv)

    if args.reports:
        work = Path(args.reports)
    else:
        base = args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build"
        work = Path(base).resolve() / "flow"
        try:
            done = subprocess.run(["bash", str(FLOW), str(work)], cwd=ROOT, capture_output=True,
                                  text=True, timeout=FLOW_LIMIT_S)
        except subprocess.TimeoutExpired:
            print(f"error: the flow did not end within {FLOW_LIMIT_S} s")
            return 1
        print(plain(done.stdout.strip()))
        if done.returncode != 0:
            print(f"error: the flow failed with status {done.returncode}")
            print(plain(done.stderr.strip()))
            return 1

    try:
        results = figures(work)
    except FlowError as error:
        print(f"error: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
