#!/usr/bin/env python3
# OpenROAD flow on the converter logic
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tdc import flow  # noqa: E402

# The stock make lvs fails as installed on sky130hd (its deck cannot read a
# resistor of the cells' CDL), so the flow stops at the KLayout DRC.
TARGETS = ["finish", "drc"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    run.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    # Give Yosys a short TMPDIR and a real TERM, because its abc hangs without them.
    env = dict(os.environ, FLOW_HOME=flow_home, PDK_ROOT=pdk_root, TDC_ROOT=str(ROOT), WORK_HOME=str(run),
               TMPDIR="/tmp")
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={run}"]
    started = time.time()

    # Run the stock flow
    for target in TARGETS:
        print(f"flow: make {target} in {run}", flush=True)
        with open(run / f"make_{target}.log", "w") as log:
            result = subprocess.run(make + [target], cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(f"flow: make {target} failed ({result.returncode}), see {run}/make_{target}.log", file=sys.stderr)
            return 1

    # Time the routed block at both corners
    print("flow: timing the routed block at the slow and fast corners", flush=True)
    with open(run / "make_timing.log", "w") as log:
        result = subprocess.run(make + ["run", f"RUN_SCRIPT={ROOT}/flow/timing.tcl", "RUN_LOG_NAME_STEM=timing"],
                                cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"flow: timing failed ({result.returncode}), see {run}/make_timing.log", file=sys.stderr)
        return 1

    # Read the reports
    reports = run / "reports" / "sky130hd" / "tdc_logic" / "base"
    logs = run / "logs" / "sky130hd" / "tdc_logic" / "base"
    try:
        figures = flow.figures(logs / "timing.log", logs / "5_2_route.log", reports / "5_route_drc.rpt",
                               reports / "6_drc_count.rpt")
    except flow.FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: wall time {time.time() - started:.0f} s, CPU time {usage.ru_utime + usage.ru_stime:.0f} s")
    for corner, setup, hold in figures["corners"]:
        print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"flow: {figures['route_drc']} detailed-route violations, {figures['klayout_drc']} KLayout DRC violations")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
