#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PLATFORM_PATH = "ihp-sg13g2/rt_sequencer/base"

# HOOKS FOR THE STOCK FLOW
# The platform's tracks miss the cells' grid, so every routing layer gets the site's pitch across and a ninth of
# the row height up.
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

# A layer adjustment of 0.3, against the platform's 0.05, spreads the global routes and shortens detailed routing.
FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# The SDC is read again once the tree is built, so that timing is repaired with propagated clocks.
POST_CTS = """\
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""


class FlowError(Exception):
    pass


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        try:
            code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
        except OSError as error:
            raise FlowError(f"{command[0]} did not start ({error})")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def flow_environment(work):
    env = dict(os.environ)
    env["WORK_HOME"] = str(work)
    env["NUM_CORES"] = str(max(1, len(os.sched_getaffinity(0)) - 3))
    env["TMPDIR"] = "/tmp"
    return env


def run_flow(work, env):
    hooks = work / "hooks"
    hooks.mkdir()
    (hooks / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (hooks / "fastroute.tcl").write_text(FASTROUTE)
    (hooks / "post_cts.tcl").write_text(POST_CTS)

    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    run(command, work / "flow.log", env, work)


def corner_slacks(work, env, corner, library):
    results = work / "results" / PLATFORM_PATH
    reports = work / "reports" / PLATFORM_PATH
    env = dict(env, REPORT_CORNER=corner, REPORT_LIB=str(library), REPORT_RESULTS=str(results),
               REPORT_DIR=str(reports), REPORT_SDC=str(FLOW_DIR / "constraint.sdc"))
    log = work / f"report_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "report.tcl")], log, env, work)

    slacks = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"slack (setup|hold) (\S+)", line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{corner}: {match.group(1)} slack {match.group(2)} is no path's slack, see {log}")
            slacks[match.group(1)] = value
    if set(slacks) != {"setup", "hold"}:
        raise FlowError(f"{corner}: setup or hold slack missing from {log}")
    return slacks


def route_violations(work):
    # The detailed router's report of its last iteration holds one entry for each violation.
    report = work / "reports" / PLATFORM_PATH / "5_route_drc.rpt"
    log = work / "logs" / PLATFORM_PATH / "5_2_route.log"
    try:
        lines = report.read_text().splitlines()
        route_log = log.read_text()
    except OSError as error:
        raise FlowError(f"cannot read the routing DRC report: {error}")

    count = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("violation type:"):
            count += 1
        elif not (text == "" or text.startswith(("srcs:", "bbox ="))):
            raise FlowError(f"{report}:{number}: unparsed line: {text}")

    # The router's own count, from the end of its log, must agree with the report.
    totals = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not totals:
        raise FlowError(f"{log} holds no final violation count")
    if int(totals[-1]) != count:
        raise FlowError(f"{report} lists {count} violations, the router's log {totals[-1]}")
    return count


def main():
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of rt_sequencer and its sign-off figures.")
    parser.add_argument("--out", type=Path, help="run folder when SIGNOFF_DIR is not set; it must be empty")
    parser.add_argument("--report-only", action="store_true", help="report on a finished run folder")
    arguments = parser.parse_args()

    # The sign-off keeps its own logs in SIGNOFF_DIR, so the flow runs in a folder below it.
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    elif arguments.out:
        work = arguments.out
    else:
        parser.error("SIGNOFF_DIR is not set, so --out FOLDER is needed")
    work = work.resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            parser.error(f"{name} is not set")

    started = time.monotonic()
    env = flow_environment(work)
    try:
        if not arguments.report_only:
            work.mkdir(parents=True, exist_ok=True)
            if any(work.iterdir()):
                raise FlowError(f"{work} is not empty")
            run_flow(work, env)
        elif not work.is_dir():
            raise FlowError(f"{work} holds no run")

        slacks = [corner_slacks(work, env, corner, Path(env["PDK_ROOT"]) / STDCELL_LIB / library)
                  for corner, library in CORNERS.items()]
        violations = route_violations(work)
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    print(f"run.py: {time.monotonic() - started:.0f} s with NUM_CORES={env['NUM_CORES']}", file=sys.stderr)
    print(f"setup_slack_ns = {min(slack['setup'] for slack in slacks):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'] for slack in slacks):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
