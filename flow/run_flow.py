#!/usr/bin/env python3
"""acrx_bist through the stock OpenROAD flow"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "acrx_bist"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = "".join(open(log).readlines()[-20:])
        fail(f"{command[0]} failed, see {log}\n{tail}")


def count_drc(report, route_log):
    """Violations left by the detailed router, from its report and the last count in its log."""
    if not report.exists() or not route_log.exists():
        fail(f"{report.name} or {route_log.name} was not written")
    listed = len(re.findall(r"(?m)^\s*violation type", report.read_text()))
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text())
    if not counts:
        fail(f"{route_log} gives no violation count")
    return max(listed, int(counts[-1]))


def corner_figures(corner, env, results):
    env = dict(env, REPORT_CORNER=corner, RESULTS_DIR=str(results))
    log = WORK / f"report_{corner}.log"
    run(["openroad", "-no_splash", "-exit", str(FLOW / "report.tcl")], log, env)
    text = log.read_text()
    figures = {}
    for key in ("setup_slack", "hold_slack", "antenna_nets", "unrouted_nets"):
        match = re.search(rf"(?m)^{key} (-?[0-9.eE+-]+)\s*$", text)
        if not match:
            fail(f"{key} missing from {log}")
        figures[key] = float(match[1])
    return figures


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    start = time.monotonic()

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run the stock flow to the final layout
    platform = Path(flow_home) / "platforms" / PLATFORM
    env = dict(os.environ, ACRX_ROOT=str(ROOT), BIST_SDC_FILE=str(FLOW / "constraint.sdc"),
               SLOW_LIB_FILES=str(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB_FILES=str(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    print("flow: synthesis, floorplan, placement, clock tree, routing", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "finish"],
        WORK / "flow.log", env)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            fail(f"{name} was not written")
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    # Time each corner on the extracted layout
    figures = {}
    for corner in ("slow", "fast"):
        figures[corner] = corner_figures(corner, env, results)
        print(f"flow: {corner} setup {figures[corner]['setup_slack']:.4f} ns, hold {figures[corner]['hold_slack']:.4f} ns",
              flush=True)

    # Add up routing violations
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    drc = count_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antenna = int(figures["slow"]["antenna_nets"])
    unrouted = int(figures["slow"]["unrouted_nets"])
    print(f"flow: {drc} DRC, {antenna} antenna, {unrouted} unrouted", flush=True)
    print(f"flow: run time {time.monotonic() - start:.0f} s", flush=True)

    print(f"violations = {drc + antenna + unrouted}")
    print(f"setup_slack_ns = {min(f['setup_slack'] for f in figures.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack'] for f in figures.values()):.4f}")


if __name__ == "__main__":
    main()
