# -----------------------------------------------------------------------------
# test_seq_flow.py : sequencer flow report parsing
# -----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "seq_flow.py"

spec = importlib.util.spec_from_file_location("seq_flow", SCRIPT)
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)


def route_log(*counts):
    lines = ["[INFO DRT-0195] Start 0th optimization iteration."]
    for count in counts:
        lines += [f"    Completing 100% with {count} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}.",
                  "Viol/Layer        met1   met2"]
    lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def drc_report(count):
    entry = ("violation type: Short\n"
             "\tsrcs: net12 net15\n"
             "\tbbox = ( 21.5, 30.2 ) - ( 21.7, 30.4 ) on Layer met2\n")
    return entry * count


def sta_log(setup, hold):
    return ("Startpoint: state[1] (rising edge-triggered flip-flop clocked by p1)\n"
            "                                    36.030   slack (MET)\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n")


# ---- route violations -------------------------------------------------------

def test_last_router_count_is_taken():
    assert seq_flow.route_violations(route_log(13, 2, 6, 0), drc_report(0)) == 0
    assert seq_flow.route_violations(route_log(0, 3), drc_report(3)) == 3


def test_larger_of_log_and_report_in_both_orders():
    assert seq_flow.route_violations(route_log(0), drc_report(2)) == 2
    assert seq_flow.route_violations(route_log(2), drc_report(0)) == 2


@pytest.mark.parametrize("log, report", [
    (None, ""),
    (route_log(0), None),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    (route_log(0).replace("= 0.", "= many."), ""),
])
def test_missing_or_garbled_route_report_fails(log, report):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(log, report)


# ---- slack ------------------------------------------------------------------

def test_known_slacks():
    assert seq_flow.worst_slacks(sta_log("36.0295", "0.4272")) == (36.0295, 0.4272)
    assert seq_flow.worst_slacks(sta_log("-1.2500", "-0.0310")) == (-1.25, -0.031)


def test_worst_corner_in_both_orders():
    assert seq_flow.worst_over_corners({"slow": (36.0, 0.4), "fast": (38.7, 0.2)}) == (36.0, 0.2)
    assert seq_flow.worst_over_corners({"slow": (38.7, 0.2), "fast": (36.0, 0.4)}) == (36.0, 0.2)
    assert seq_flow.worst_over_corners({"slow": (-0.5, 0.4), "fast": (36.0, -0.1)}) == (-0.5, -0.1)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 36.0295\n",
    "worst slack min 0.4272\n",
    sta_log("INF", "0.4272"),
    sta_log("36.0295", "nan"),
    sta_log("1e+30", "0.4272"),
    sta_log("36.0295", "0.42.72"),
    sta_log("36.0295", "0.4272") + "worst slack min 0.1000\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slacks(text)


def test_no_corner_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_over_corners({})


# ---- tools --------------------------------------------------------------------------------

def test_missing_flow_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=dict(os.environ, FLOW_HOME="/nonexistent"), timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
