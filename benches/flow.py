#!/usr/bin/env python3
"""puf_ctrl through the kit's stock OpenROAD flow (ORFS make finish), then OpenSTA on its final ODB."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "puf_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "puf_ctrl"
CORNERS = ("slow", "fast")
CORES = 4
FLOW_TIMEOUT = 1800

# The crossings that the SDC expects, as (start, end) patterns of the register names
EXPECTED_CROSSINGS = {
    "stop synchroniser": (r"stop\$\S*", r"stop_sync\\?\[0\\?\]\$\S*/D"),
    "held result": (r"held_(response|unreliable|count\[\d\])\$\S*",
                    r"(response|unreliable|count\\?\[\d\\?\])\$\S*/D"),
    "osc domain reset": (r"run\$\S*",
                         r"(stop|oscillation\\?\[\d\\?\]|held_\S+)\$\S*/RESET_B"),
    "window": (r"window_(min|max)\[\d\]\$\S*",
               r"(stop|oscillation\\?\[\d\\?\]|held_\S+)\$\S*/D"),
}


class FlowError(Exception):
    pass


def run(command, log, env=None, timeout=FLOW_TIMEOUT):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True,
                                    env=env, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"timed out after {timeout} s, see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with code {result.returncode}, see {log}")
    return log.read_text()


def one_figure(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: found {len(found)} times in the timing log")
    return found[0]


def route_violations(work):
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    listed = len(re.findall(r"^\s*violation type", report.read_text(), re.MULTILINE))
    values = json.loads(metrics.read_text())
    try:
        drc = int(values["detailedroute__route__drc_errors"])
        antenna = int(values["detailedroute__antenna__violating__nets"])
    except (KeyError, ValueError) as error:
        raise FlowError(f"routing metrics unreadable in {metrics}: {error}") from error
    if listed != drc:
        raise FlowError(f"{report} lists {listed} violations, the metrics {drc}")
    return drc + antenna


def check_crossings(text):
    lines = re.findall(r"^crossing (\w+) to (\w+): (\S+) to (\S+)$", text, re.MULTILINE)
    if not lines:
        raise FlowError("no clock crossing found, so the trace did not run")
    counts = dict.fromkeys(EXPECTED_CROSSINGS, 0)
    unknown = []
    for source, target, start, end in lines:
        for kind, (start_pattern, end_pattern) in EXPECTED_CROSSINGS.items():
            if re.fullmatch(start_pattern, start) and re.fullmatch(end_pattern, end):
                counts[kind] += 1
                break
        else:
            unknown.append(f"{source} to {target}: {start} to {end}")
    for kind, count in counts.items():
        print(f"flow: {count} crossing paths of the {kind}", file=sys.stderr)
    if unknown:
        raise FlowError("crossings outside the constraints:\n  " + "\n  ".join(unknown))
    if counts["stop synchroniser"] != 1:
        raise FlowError("the stop synchroniser crossing was not found")


def timing(work, flow_env):
    results = work / "results" / PLATFORM / DESIGN / "base"
    env = dict(flow_env, RESULTS_DIR=str(results), SDC_FILE=str(SDC),
               SLOW_LIB_FILES=str(FLOW_HOME / "platforms" / PLATFORM / "lib" /
                                  "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB_FILES=str(FLOW_HOME / "platforms" / PLATFORM / "lib" /
                                  "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
               work / "timing.log", env=env, timeout=600)

    number = r"(-?\d+\.\d+)"
    slacks = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            value = one_figure(text, rf"^slack {check} {corner} = {number}$",
                               f"{check} slack at {corner}")
            slacks[check, corner] = float(value)
    derates = []
    for corner in CORNERS:
        late = float(one_figure(text, rf"^derate late {corner} = {number}$", f"late derate at {corner}"))
        early = float(one_figure(text, rf"^derate early {corner} = {number}$", f"early derate at {corner}"))
        derates += [late - 1.0, 1.0 - early]
    check_crossings(text)
    return slacks, 100.0 * min(derates)


def main():
    missing = [tool for tool in ("make", "yosys", "openroad") if shutil.which(tool) is None]
    if missing or not (FLOW_HOME / "Makefile").is_file():
        print(f"flow: missing {', '.join(missing) or FLOW_HOME / 'Makefile'}", file=sys.stderr)
        return 2

    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = base / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    flow_env = dict(os.environ, FLOW_HOME=str(FLOW_HOME))
    flow_env.pop("DESIGN_CONFIG", None)
    started = time.monotonic()
    try:
        run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             f"NUM_CORES={CORES}", "finish"], work / "flow.log", env=flow_env)
        violations = route_violations(work)
        slacks, derate = timing(work, flow_env)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for (check, corner), value in slacks.items():
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slacks['setup', c] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', c] for c in CORNERS):.4f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"wall_minutes = {wall / 60:.2f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
