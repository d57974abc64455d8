"""Command bench bist_flow: the self-test controller through the stock OpenROAD flow, with its slack and route figures."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("flow/mbist/config.mk", "flow/mbist/constraint.sdc", "rtl/mbist.sv")
TOOLS = ("make", "yosys", "openroad")
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_REPORT = "corner_slack.rpt"

# Runs in the flow's final report session, once the routed parasitics are read.
SLACK_HOOK = """set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $check $corner [sta::worst_slack -corner $corner -$side]]
  }
}
close $report
"""


class FlowError(RuntimeError):
    pass


def corner_slacks(text):
    """Worst slack in ns of each check at each corner, from the hook's report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\w+)\s+(\S+)\s*", line)
        if not match or match.group(1) not in CHECKS:
            raise FlowError(f"line {number} of the slack report not understood: {line.strip()}")
        check, corner, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack of {check} at {corner} is not a number: {value}") from None
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"no constrained {check} path at the {corner} corner (slack {value})")
        if (check, corner) in slacks:
            raise FlowError(f"{check} at {corner} appears twice in the slack report")
        slacks[(check, corner)] = slack
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"the slack report lacks {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(check, corner)] for corner in CORNERS)


def route_violations(metrics):
    """Detailed-route DRC violations plus nets that still break the antenna rule after the repair."""
    total = 0
    for name in ROUTE_METRICS:
        if name not in metrics:
            raise FlowError(f"the route metrics have no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{name} is not a count: {value!r}")
        total += value
    return total


def read_metrics(path):
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise FlowError(f"cannot read the flow's metrics: {error}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path.name} does not hold a table of metrics")
    return metrics


def first_error(log):
    """The tool's first error line in the flow log, ahead of make's own."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return "no log"
    errors = [line.strip() for line in lines if re.search(r"\berror\b", line, re.IGNORECASE)]
    tools = [line for line in errors if not line.startswith("make")]
    return (tools or errors or [line.strip() for line in lines[-1:]] or ["empty log"])[0]


def prepare(run):
    """A fresh run folder with its own copy of the configuration, constraints and RTL."""
    for name in TOOLS:
        if shutil.which(name) is None:
            raise FlowError(f"{name} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if run.exists():
        shutil.rmtree(run)
    for source in SOURCES:
        origin = ROOT / source
        if not origin.is_file():
            raise FlowError(f"{source} is missing")
        target = run / source
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(origin, target)
    (run / "slack_hook.tcl").write_text(SLACK_HOOK)
    return Path(flow_home)


def run_flow(run, flow_home):
    """The flow through its final report; returns wall and CPU seconds."""
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={run / 'flow/mbist/config.mk'}",
        f"WORK_HOME={run}",
        f"POST_FINAL_REPORT_TCL={run / 'slack_hook.tcl'}",
        "finish",
    ]
    # yosys-abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    log = run / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(command, cwd=run, env=environment, stdout=output, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode} ({first_error(log)}); see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return seconds, cpu


def figures_of(run):
    reports = run / "reports/sky130hd/mbist/base"
    logs = run / "logs/sky130hd/mbist/base"
    try:
        slacks = corner_slacks((reports / SLACK_REPORT).read_text())
    except OSError as error:
        raise FlowError(f"cannot read the per-corner slack report: {error}") from None
    return {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "route_violations": route_violations(read_metrics(logs / "5_2_route.json")),
    }, slacks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram.bist_flow", description=__doc__)
    parser.add_argument("--out", type=Path, help="folder for the run (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    out = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        print("error: bist_flow: give --out or run it as a signoff command bench ($SIGNOFF_DIR)", file=sys.stderr)
        return 1
    run = out.resolve() / "bist_flow"
    try:
        flow_home = prepare(run)
        seconds, cpu = run_flow(run, flow_home)
        figures, slacks = figures_of(run)
    except FlowError as error:
        print(f"error: bist_flow: {error}", file=sys.stderr)
        return 1

    summary = [f"{check} {corner} {slacks[(check, corner)]:.4f} ns" for check in CHECKS for corner in CORNERS]
    summary.append(f"cpu {cpu:.1f} s")
    (run / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"flow_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
