"""idac8_logic place and route"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "idac8_logic" / "config.mk"
SDC = ROOT / "flow" / "idac8_logic" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "idac8_logic"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
INPUT_SLACKS = ("d_setup_slack_ns", "d_hold_slack_ns")
METRICS = {"setup_slack_ns": "finish__timing__setup__ws", "hold_slack_ns": "finish__timing__hold__ws"}
ROUTE_METRIC = "detailedroute__route__drc_errors"
THREADS = 2

# The corner report has four decimals and the metrics a few more.
AGREEMENT_NS = 1e-3

# OpenSTA gives 1e30 for a corner without paths, which is no slack.
LARGEST_SLACK_NS = 1e3


class FlowError(RuntimeError):
    """A flow run, report or metric that gives no figure."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{where}: {text} is not a slack")
    return value


# Corner report

def read_corner_slack(path, names=SLACKS):
    """Read the slack of each corner from a report written by corner_slack.tcl.

    Each line holds a corner, a figure name and a value in ns. Returns
    {corner: {figure: value}} for CORNERS and names; any other, repeated or missing line is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    slacks = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path} line {number}"
        words = line.split()
        if len(words) != 3:
            raise FlowError(f"{where}: '{line}' is not 'corner figure value'")
        corner, name, text = words
        if corner not in CORNERS or name not in names:
            raise FlowError(f"{where}: unknown corner or figure in '{line}'")
        if name in slacks.setdefault(corner, {}):
            raise FlowError(f"{where}: {corner} {name} is given twice")
        slacks[corner][name] = _number(text, where)
    for corner in CORNERS:
        for name in names:
            if name not in slacks.get(corner, {}):
                raise FlowError(f"{path} gives no {name} for the {corner} corner")
    return slacks


def worst(slacks, name):
    """Return the smallest slack of one figure over CORNERS, and its corner."""
    corner = min(CORNERS, key=lambda corner: slacks[corner][name])
    return slacks[corner][name], corner


# Setup and hold at the d pins

_PERIOD = re.compile(r"^set clk_period\s+(\S+)\s*$", re.M)
_INPUT_DELAY = re.compile(r"^set_input_delay -(max|min) (\S+) -clock clk \$data_inputs\s*$", re.M)


def input_constraints(path=SDC):
    """The clock period and the largest and smallest input delay of d[*] in the SDC, in ns."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text()
    periods = _PERIOD.findall(text)
    delays = dict(_INPUT_DELAY.findall(text))
    if len(periods) != 1 or set(delays) != {"max", "min"} or len(_INPUT_DELAY.findall(text)) != 2:
        raise FlowError(f"{path} does not give one clock period and one -max and one -min input delay of d[*]")
    return (_number(periods[0], f"{path} clock period"), _number(delays["max"], f"{path} input delay"),
            _number(delays["min"], f"{path} input delay"))


def pin_times(reports, sdc=SDC):
    """Setup and hold time that d[*] need at the pins against clk, for each corner, in ns.

    Data that arrives at the pin the input delay after the launching edge leaves the path's slack, so
    the latest arrival that meets setup is the input delay plus the setup slack before the next edge,
    and the earliest change that meets hold is the input delay less the hold slack after the edge.
    """
    period, latest, earliest = input_constraints(sdc)
    slacks = read_corner_slack(Path(reports) / "6_input_slack.rpt", INPUT_SLACKS)
    return {corner: {"setup_ns": period - latest - found["d_setup_slack_ns"],
                     "hold_ns": earliest - found["d_hold_slack_ns"]}
            for corner, found in slacks.items()}


# Flow metrics

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics table")
    return metrics


def metric(metrics, key, where):
    if key not in metrics:
        raise FlowError(f"{where} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: {key} is '{value}', not a number")
    return _number(str(value), f"{where} {key}")


def route_violations(metrics, where):
    value = metrics.get(ROUTE_METRIC)
    if value is None:
        raise FlowError(f"{where} has no {ROUTE_METRIC}")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{where}: {ROUTE_METRIC} is '{value}', not a count")
    return value


def figures(reports, logs):
    """Return the sign-off figures from a finished run's report and log folders.

    Each worst slack must agree with the flow's own metric over all corners.
    """
    slacks = read_corner_slack(Path(reports) / "6_corner_slack.rpt")
    final = Path(logs) / "6_report.json"
    final_metrics = read_metrics(final)
    result = {}
    for name in SLACKS:
        value, corner = worst(slacks, name)
        flow_value = metric(final_metrics, METRICS[name], final)
        if abs(value - flow_value) > AGREEMENT_NS:
            raise FlowError(f"{name}: the corner report gives {value} ns at {corner}, "
                            f"but {METRICS[name]} is {flow_value} ns")
        result[name] = value
    route = Path(logs) / "5_2_route.json"
    result["route_violations"] = route_violations(read_metrics(route), route)
    return slacks, result


# Flow run

def run(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    # Start from an empty work folder so that no earlier result is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "make.log"

    command = ["make", "-C", flow_home, "-j", "1", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    print(f"flow: make finish for {DESIGN} on {PLATFORM}, log in {log}", flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
        for line in process.stdout:
            output.write(line)
            step = re.match(r"Running (\S+), stage (\S+)", line)
            if step:
                print(f"flow: {step.group(2)} ({step.group(1)}) at "
                      f"{time.monotonic() - start:.0f} s", flush=True)
        status = process.wait()
    print(f"flow: make took {time.monotonic() - start:.0f} s", flush=True)
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"make exited with status {status}")

    variant = Path(PLATFORM) / DESIGN / "base"
    slacks, result = figures(work / "reports" / variant, work / "logs" / variant)
    return slacks, result, pin_times(work / "reports" / variant)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        slacks, result, pins = run(Path(folder).resolve() / "orfs")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} corner setup {slacks[corner]['setup_slack_ns']:.4f} ns, "
              f"hold {slacks[corner]['hold_slack_ns']:.4f} ns")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    for corner in CORNERS:
        print(f"d_setup_{corner}_ns = {pins[corner]['setup_ns']:.4f}")
        print(f"d_hold_{corner}_ns = {pins[corner]['hold_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
