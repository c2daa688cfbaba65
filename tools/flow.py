#!/usr/bin/env python3
# ==========================================================================
#  flow.py -- stock OpenROAD flow of heron_logic and its figures
# ==========================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN   = "heron_logic"
CORES    = 2

ROUTE_KEY   = "detailedroute__route__drc_errors"
SLACK_LINE  = re.compile(r"slack (slow|fast) (setup|hold) (-?\d+(?:\.\d+)?)")
CORNERS     = ("slow", "fast")
CHECKS      = ("setup", "hold")
SLACK_LIMIT = 1e6


class FlowError(Exception):
    pass


# --------------------------------------------------------------------------
#  Report parsing
# --------------------------------------------------------------------------

def route_violations(path):
    """Violations left by detailed routing, from the flow's route metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"{path} has no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def worst_slacks(path):
    """Worst setup and hold slack in ns over both corners, from a timing log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")

    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise FlowError(f"slack of {corner} {check} given twice")
        slacks[corner, check] = float(value)

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at the {corner} corner")

    # A design without a constrained path reports an infinite slack.
    for (corner, check), value in slacks.items():
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT:
            raise FlowError(f"{check} slack at {corner} is {value}, no path was timed")

    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in CHECKS)


# --------------------------------------------------------------------------
#  Flow and timing runs
# --------------------------------------------------------------------------

def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log}:\n"
                        + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = ROOT / "build" / "flow"
    logs = Path(os.environ.get("SIGNOFF_DIR", work))
    logs.mkdir(parents=True, exist_ok=True)

    # Fresh run
    # The flow's make does not track its configuration, so every stage is
    # removed first and the figures always belong to this run.
    for stage in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}"], logs / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    env = dict(os.environ, HERON_FLOW_RESULTS=str(results))
    run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "timing.tcl")],
        logs / "timing.log", env)

    setup, hold = worst_slacks(logs / "timing.log")
    violations = route_violations(work / "logs" / PLATFORM / DESIGN / "base"
                                  / "5_2_route.json")

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
