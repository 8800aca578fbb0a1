#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def main():
    if len(sys.argv) > 2:
        fail("usage: run.py [work folder]")
    if len(sys.argv) == 2:
        work = Path(sys.argv[1])
    else:
        work = Path(os.environ.get("SIGNOFF_DIR") or "build/flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").is_file():
        fail(f"no ORFS Makefile in {flow_home}")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=2"]

    # start clean, because make keeps the results of an older configuration
    for stage in ("logs", "objects", "reports", "results"):
        old = work / stage / "ihp-sg13g2" / "sar_ctrl"
        if old.exists():
            shutil.rmtree(old)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "PLATFORM_DIR", "OPENROAD_EXE",
             "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    printed = run(make + ["-s"] + [f"print-{name}" for name in names], work / "variables.log")
    variables = dict(re.findall(r"^(\w+): (.*)$", printed, re.M))
    missing = [name for name in names if not variables.get(name, "").strip()]
    if missing:
        fail(f"make printed no value for {' '.join(missing)}")
    env = dict(os.environ, **{name: variables[name].strip() for name in names})

    run(make + ["route"], work / "flow.log")

    metrics = Path(env["LOG_DIR"], "5_2_route.json")
    if not metrics.is_file():
        fail(f"no detailed-route metrics in {metrics}")
    violations = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(violations, int):
        fail(f"no detailedroute__route__drc_errors in {metrics}")

    report = run([env["OPENROAD_EXE"], "-no_splash", "-exit", "-threads", "2",
                  str(FLOW / "report.tcl")], work / "timing.log", env)
    slack = {}
    for corner, check, value in re.findall(r"^slack (\w+) (setup|hold) (-?\d+\.\d+)$", report, re.M):
        slack[corner, check] = float(value)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                fail(f"no {check} slack at corner {corner} in {work / 'timing.log'}")
            print(f"{corner} {check} slack {slack[corner, check]:.3f} ns", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slack[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[corner, 'hold'] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    main()
