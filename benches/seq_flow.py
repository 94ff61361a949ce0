#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_flow.py : sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
"""Routed sequencer on sky130hd: DRC count of the router and derated slack.

build/flow/seq is emptied and the stock flow rebuilt there on every run, so
no result of an older configuration can be read.
"""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "flow/seq/config.mk"
SDC = "flow/seq/constraint.sdc"
STA_SCRIPT = "flow/seq/sta.tcl"
WORK = Path("build/flow/seq")
CORNERS = ("slow", "fast")
FLOW_TIME_LIMIT = 3600           # s
STA_TIME_LIMIT = 600             # s
SLACK_RANGE = 1e4                # ns; OpenSTA prints about 1e30 with no path


class FlowError(Exception):
    pass


# ---- report parsing -------------------------------------------------------

def route_violations(route_log, drc_report):
    """Violations left by the detailed router.

    route_log is the text of the detailed-route log, whose last DRT-0199 line
    gives the final count, and drc_report the router's violation report
    (empty when clean). The larger of the two counts is returned.
    """
    if route_log is None or drc_report is None:
        raise FlowError("detailed-route log or DRC report missing")
    counts = re.findall(r"DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$",
                        route_log, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"unreadable violation count '{counts[-1]}'")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    return max(int(counts[-1]), listed)


def worst_slacks(sta_log):
    """Worst setup and hold slack (ns) from report_worst_slack in one STA log."""
    slacks = []
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", sta_log, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"worst slack {kind}: printed {len(values)} times, expected once")
        try:
            slack = float(values[0])
        except ValueError:
            raise FlowError(f"worst slack {kind}: unreadable value '{values[0]}'")
        if not math.isfinite(slack) or abs(slack) > SLACK_RANGE:
            raise FlowError(f"worst slack {kind}: {values[0]}, no constrained path")
        slacks.append(slack)
    return tuple(slacks)


def worst_over_corners(corner_slacks):
    """Smallest setup and smallest hold slack over {corner: (setup, hold)}."""
    if not corner_slacks:
        raise FlowError("no corner timed")
    setup = min(slack[0] for slack in corner_slacks.values())
    hold = min(slack[1] for slack in corner_slacks.values())
    return setup, hold


# ---- tools ----------------------------------------------------------------

def read_text(path):
    return path.read_text(errors="replace") if path.is_file() else None


def run(command, log, limit, environment=None):
    """Run a tool with its output in log; on a time-out, end its whole process group."""
    try:
        with open(ROOT / log, "w") as stream:
            process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                       env=environment, start_new_session=True)
            try:
                returncode = process.wait(timeout=limit)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise FlowError(f"{Path(command[0]).name} ran past {limit} s, see {log}")
    except FileNotFoundError:
        raise FlowError(f"{command[0]} not found")
    if returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {returncode}, see {log}")
    return (ROOT / log).read_text(errors="replace")


def flow_environment():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    cores = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=cores)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    return make, environment


def flow_variables(make, environment, names):
    """Values of the flow's own variables, so the corners' Liberty is named once."""
    result = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if result.returncode != 0 or missing:
        raise FlowError(f"flow variables not readable: {', '.join(missing) or result.stderr}")
    return {name: values[name].strip() for name in names}


def main():
    try:
        make, environment = flow_environment()
        shutil.rmtree(ROOT / WORK, ignore_errors=True)
        (ROOT / WORK).mkdir(parents=True)

        # layout
        run(make, WORK / "flow.log", FLOW_TIME_LIMIT, environment)
        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + \
                [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(make, environment, names)
        results = Path(variables["RESULTS_DIR"])
        violations = route_violations(
            read_text(ROOT / variables["LOG_DIR"] / "5_2_route.log"),
            read_text(ROOT / variables["REPORTS_DIR"] / "5_route_drc.rpt"))

        # timing, one corner a session
        corner_slacks = {}
        for corner in CORNERS:
            liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
            if len(liberty) != 1:
                raise FlowError(f"{corner}: expected one Liberty file, got {len(liberty)}")
            sta_environment = dict(environment, SEQ_LIBERTY=liberty[0], SEQ_SDC=SDC,
                                   SEQ_ODB=str(results / "6_final.odb"),
                                   SEQ_SPEF=str(results / "6_final.spef"))
            log = run(["openroad", "-no_init", "-no_splash", "-exit", STA_SCRIPT],
                      WORK / f"sta_{corner}.log", STA_TIME_LIMIT, sta_environment)
            corner_slacks[corner] = worst_slacks(log)
            print(f"seq_flow: {corner}: setup {corner_slacks[corner][0]:.4f} ns, "
                  f"hold {corner_slacks[corner][1]:.4f} ns", file=sys.stderr)
        setup, hold = worst_over_corners(corner_slacks)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
