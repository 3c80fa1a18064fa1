#!/usr/bin/env python3
"""Stock OpenROAD flow of the burst generator, then timing at the kit's slow and fast corners.

    python3 flow/run.py

Works in $SIGNOFF_DIR when signoff runs it, otherwise in build/flow, and
prints setup_slack_ns, hold_slack_ns and route_violations. The stock flow's
`make lvs` fails as installed, so it is not run.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "sky130hd"
DESIGN = "burst"
THREADS = 2

# The kit's libraries nearest the 1.62 and 1.98 V ends of the supply, each
# at both ends of the temperature range, since at 1.6 V the slow corner is
# slower cold than hot.
CORNERS = ["ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]

RESULTS_NEEDED = ["1_2_yosys.v", "6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v", "6_final.gds"]


class FlowError(RuntimeError):
    """A flow step, report or figure that is missing or cannot be read."""


# PARSERS
def route_violations(metrics_path, report_path):
    """Detailed-routing violations, which the metrics and the DRC report must agree on."""
    metrics_path, report_path = Path(metrics_path), Path(report_path)
    if not metrics_path.is_file():
        raise FlowError(f"{metrics_path}: no routing metrics")
    if not report_path.is_file():
        raise FlowError(f"{report_path}: no routing DRC report")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics_path}: no count of routing violations")
    listed = sum(1 for line in report_path.read_text().splitlines()
                 if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"{report_path}: {listed} violations listed against {count} in the metrics")
    return count


SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns (\S+) (.*)$")


def corner_slacks(log_text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    if "check_setup clean" not in log_text.splitlines():
        raise FlowError(f"{corner}: the constraints did not pass check_setup")
    found = {}
    for line in log_text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, named, value = match.groups()
        if named != corner:
            raise FlowError(f"{corner}: slack line for corner {named}")
        if kind in found:
            raise FlowError(f"{corner}: {kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{corner}: unreadable {kind} slack '{value}'") from None
        if found[kind] != found[kind] or abs(found[kind]) > 1e6:
            raise FlowError(f"{corner}: {kind} slack '{value}' is not a timed path")
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"{corner}: no {kind} slack")
    return found["setup"], found["hold"]


def worst(slacks):
    """Lowest slack of each kind over the corners, with the corner it came from."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(slacks.items(), key=lambda item: item[1][0])
    hold = min(slacks.items(), key=lambda item: item[1][1])
    return (setup[1][0], setup[0]), (hold[1][1], hold[0])


# STEPS
def run(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        tail = "\n".join(Path(log_path).read_text().splitlines()[-20:])
        raise FlowError(f"{' '.join(map(str, command))} exited {status}, see {log_path}\n{tail}")


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"${name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    env = dict(os.environ)
    env["NUM_CORES"] = str(THREADS)
    return env


def main():
    env = environment()
    flow_home = Path(env["FLOW_HOME"])
    library = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    work = Path(env["SIGNOFF_DIR"]) if env.get("SIGNOFF_DIR") else ROOT / "build/flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start clean, since the stock flow skips steps whose results look new
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}", "finish"],
        work / "flow.log", work, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in RESULTS_NEEDED:
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: missing after the flow")
    violations = route_violations(work / "logs" / PLATFORM / DESIGN / "base/5_2_route.json",
                                  work / "reports" / PLATFORM / DESIGN / "base/5_route_drc.rpt")

    # TIMING
    slacks = {}
    for corner in CORNERS:
        liberty = library / f"sky130_fd_sc_hd__{corner}.lib"
        if not liberty.is_file():
            raise FlowError(f"{liberty}: no such library")
        log_path = work / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(ROOT / "flow/timing.tcl")],
            log_path, work, dict(env, RESULTS=str(results), LIBERTY=str(liberty), CORNER=corner))
        slacks[corner] = corner_slacks(log_path.read_text(), corner)
        print(f"{corner}: setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns")

    (setup, setup_corner), (hold, hold_corner) = worst(slacks)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print("make lvs is left out: the stock flow's LVS target fails as installed")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
