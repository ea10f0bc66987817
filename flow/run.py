#!/usr/bin/env python3
"""The calibration logic through the kit's stock OpenROAD flow, timed at its slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
FIGURES = ("setup_slack_ns", "hold_slack_ns", "cells", "area_um2", "power_w")


class FlowError(Exception):
    pass


def route_violations(log_text):
    """Violations left by the detailed router's last iteration."""
    if "Complete detail routing" not in log_text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    return int(counts[-1])


def read_report(text):
    """Figures of one corner's report.tcl output, in ns, um2 and W."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in FIGURES:
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise FlowError(f"unreadable {fields[0]}: {fields[1]}") from None
            if not math.isfinite(values[fields[0]]):
                raise FlowError(f"{fields[0]} is {fields[1]}")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise FlowError(f"report lacks {' '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        # OpenSTA reports in seconds; an unconstrained design gives about 1e30
        if abs(values[name]) > 1e-6:
            raise FlowError(f"{name} of {values[name]} s: no constrained path")
        values[name] *= 1e9
    return values


def figures(corners, log_text):
    """The bench's figures from the slow, fast and tt reports and the route log."""
    for corner in ("slow", "fast", "tt"):
        if corner not in corners:
            raise FlowError(f"no {corner} report")
    return {
        "route_violations": route_violations(log_text),
        "setup_slack_ns": min(corners[c]["setup_slack_ns"] for c in ("slow", "fast")),
        "hold_slack_ns": min(corners[c]["hold_slack_ns"] for c in ("slow", "fast")),
        "cells": int(corners["tt"]["cells"]),
        "area_um2": corners["tt"]["area_um2"],
        "power_uw": corners["tt"]["power_w"] * 1e6,
    }


def run(command, log, env):
    with open(log, "w") as handle:
        status = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if status:
        raise FlowError(f"{' '.join(command[:2])} exited {status}, see {log}")


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    os.makedirs(work, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    env = dict(os.environ, TMPDIR="/tmp")
    cores = min(os.cpu_count() or 1, 2)
    run(["make", "-f", os.path.join(flow_home, "Makefile"),
         f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}", f"NUM_CORES={cores}"],
        os.path.join(work, "flow.log"), env)

    stage = "sky130hd/vinmode_cal/base"
    results = os.path.join(work, "results", stage)
    with open(os.path.join(work, "logs", stage, "5_2_route.log")) as handle:
        log_text = handle.read()

    corners = {}
    for corner, liberty in LIBERTY.items():
        report = os.path.join(work, f"sta_{corner}.rpt")
        if os.path.exists(report):
            os.remove(report)
        corner_env = dict(env, CORNER=corner, RESULTS=results, REPORT=report,
                          SDC=os.path.join(ROOT, "flow", "vinmode_cal.sdc"),
                          LIBERTY=os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib", liberty))
        run(["openroad", "-exit", "-no_init", os.path.join(ROOT, "flow", "report.tcl")],
            os.path.join(work, f"sta_{corner}.log"), corner_env)
        with open(report) as handle:
            corners[corner] = read_report(handle.read())

    for name, value in figures(corners, log_text).items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
