#!/usr/bin/env python3
"""Take twila_ctrl through the stock ORFS flow for sky130hd and read back its slack and violations.

The flow's own `make lvs` fails with the tools as installed, so it is not run here.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "twila_ctrl"
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# the same Liberty files as the flow's slow and fast corners in flow/config.mk
CHECKS = {
    "setup_slack_ns": ("max", "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    "hold_slack_ns": ("min", "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
}


class FlowError(RuntimeError):
    pass


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")

    # klayout and the report step's gui write settings under HOME, so an empty,
    # missing or read-only one is replaced by a folder of the run
    home = env.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        env["HOME"] = tempfile.mkdtemp(prefix="home.", dir=WORK)
    return env


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError("\n".join([f"{command[0]} failed with status {result.returncode}, "
                                   f"see {log}", *tail]))
    return Path(log).read_text()


def number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"cannot read {what}")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} is {found[0]}")
    return value


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = environment()

    flow = env["FLOW_HOME"]
    make = ["make", "-C", flow, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}"]
    run([*make, "finish"], WORK / "finish.log", env)
    run([*make, "drc"], WORK / "drc.log", env)

    results = WORK / "results" / "sky130hd" / DESIGN / "base"
    reports = WORK / "reports" / "sky130hd" / DESIGN / "base"
    logs = WORK / "logs" / "sky130hd" / DESIGN / "base"

    # timing read-back, one corner a session
    figures = {}
    antenna = None
    for name, (check, liberty) in CHECKS.items():
        env.update(TIMING_LIBERTY=f"{env['PDK_ROOT']}/{LIBERTY_DIR}/{liberty}",
                   TIMING_ODB=str(results / "6_final.odb"),
                   TIMING_SPEF=str(results / "6_final.spef"),
                   TIMING_SDC=str(ROOT / "flow" / "constraint.sdc"),
                   TIMING_CHECK=check)
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                   WORK / f"timing_{check}.log", env)
        if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
            raise FlowError(f"errors in {WORK / f'timing_{check}.log'}")
        figures[name] = number(r"^slack = (\S+)$", text, f"{name} from timing_{check}.log")
        if check == "max":
            antenna = number(r"Found (\d+) net violations", text, "antenna net violations")
            antenna += number(r"Found (\d+) pin violations", text, "antenna pin violations")

    # routing and layout violations
    route = json.loads((logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in route:
        raise FlowError("5_2_route.json holds no drc_errors count")
    routing = int(route["detailedroute__route__drc_errors"])

    if not (reports / "6_drc.lyrdb").read_text().lstrip().startswith("<?xml"):
        raise FlowError("klayout drc did not run")
    layout = number(r"^(\d+)$", (reports / "6_drc_count.rpt").read_text(), "klayout drc count")

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {routing + int(antenna) + int(layout)}")
    print(f"routing {routing}, antenna {int(antenna)}, klayout drc {int(layout)}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
