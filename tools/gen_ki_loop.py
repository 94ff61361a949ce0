#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ki_loop.py : types the Ki core loop-gain bench deck
# ---------------------------------------------------------------------------
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from gen_amp_loop import (HOLD, KEEPERS, NORMAL_CYCLES, PERIOD, RESET_CYCLES, STEP_LIMIT,  # noqa: E402
                          hold_levels, keepers, release_keepers)
from tresq.loop import CONFIGURATIONS, SWEEP  # noqa: E402

EDGE = 1e-9
PHASES = {                 # name: (rises, falls) within the period, phase 1 first
    "p1":  (2.0e-9, 48.0e-9),
    "p1d": (3.5e-9, 49.5e-9),
    "p2":  (52.0e-9, 98.0e-9),
    "p2d": (53.5e-9, 99.5e-9),
}
RESET_END = RESET_CYCLES * PERIOD + 10e-9
LATE_END = RESET_CYCLES * PERIOD + 60e-9

# ---- nets without a DC path in some held phase -------------------------------
BOOTSTRAPPED = [
    "xnag.xs1", "xnag.xd1", "xnag.xh1n", "xnag.xh1r", "xnag.xccs", "xnag.xccr",
    "xnag.xce.xfixed_top", "xnag.xce.xfixed_park",
    "xdut.xs2", "xdut.xd2", "xdut.xh2n", "xdut.xh2r", "xdut.xat2", "xdut.xat1",
    "xin.xtop_sample", "xin.xtop_deliver", "xnext.xtop_sample", "xnext.xtop_deliver",
]
PLATES = [
    "xnag.d1", "xnag.s1", "xnag.h1", "xnag.xce.top_fixed", "xnag.xce.bottom_fixed",
    "xdut.d2", "xdut.h2", "xdut.at", "xdut.ab", "s2", "cct", "ccb",
    "xin.top", "xin.bottom", "xnext.top", "xnext.bottom",
]
# The boost plate and the release gate of a closed switch have no DC path
# either, and without keepers the .op found no solution.
KEPT = [f"{switch}.{node}" for switch in BOOTSTRAPPED for node in ("gate", "top", "release")] + PLATES
SAVED = " ".join(["v(v1) v(a2) v(v2) i(vamm2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late)"]
                 + [f"v({node})" for node in KEPT])


def wrap(items):
    lines, line = [], "+"
    for item in items:
        if len(line) + len(item) > 96:
            lines.append(line)
            line = "+"
        line += " " + item
    lines.append(line)
    return "\n".join(lines)


def phase_pwl(name, inverted):
    """One phase or its complement: the clocked cycles, then one more phase 1 and the held level."""
    rise, fall = PHASES[name]
    first = name.startswith("p1")
    high, low = ("0", "{vdd}") if inverted else ("{vdd}", "0")
    held = "{held*vdd}" if first != inverted else "{(1-held)*vdd}"
    # Start from the dc level, which the transient's operating point takes, and
    # ramp to the clocked level: a step at time zero stops the run at ss_hot and ff_hot.
    points = [(0.0, held), (EDGE, low)]
    cycles = RESET_CYCLES + NORMAL_CYCLES
    for cycle in range(cycles):
        begin = cycle * PERIOD
        points += [(begin + rise, low), (begin + rise + EDGE, high),
                   (begin + fall, high), (begin + fall + EDGE, low)]
    last = cycles * PERIOD
    if first:
        points += [(last + rise, low), (last + rise + EDGE, high), (last + fall, high),
                   (last + fall + EDGE, held)]
    else:
        points += [(last + rise, low), (last + rise + EDGE, held)]
    return wrap([f"{time * 1e9:g}n {level}" for time, level in points])


def phase_sources():
    lines = []
    for name in PHASES:
        for inverted in (False, True):
            node = name + ("b" if inverted else "")
            first = name.startswith("p1")
            level = "{held*vdd}" if first != inverted else "{(1-held)*vdd}"
            lines.append(f"V{node:<7s} {node:7s} 0       dc {level} pwl(\n{phase_pwl(name, inverted)} )")
    return "\n".join(lines)


def control_block(name, held, reset):
    stop = (RESET_CYCLES + NORMAL_CYCLES) * PERIOD + PHASES["p2"][0] + HOLD
    lines = [f"* ---- {name}", f"alterparam held = {held}", f"alterparam reset = {reset}", "reset"]
    lines += release_keepers(KEPT)
    lines += [f"save {SAVED}",
              f"tran 0.5n {stop * 1e9:.0f}n {stop * 1e9 - 20:.0f}n {STEP_LIMIT * 1e9:g}n",
              "let last = length(time) - 1"]
    lines += hold_levels(KEPT, PLATES, f"loop_{name}_op.txt",
                         "v(v1) v(a2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late)")
    (start, stop_hz, points) = SWEEP
    lines += ["alter vinj2 acmag = 1",
              f"ac dec {points} {start:g} {stop_hz:g}",
              f"wrdata loop_{name}_amp2_v.txt v(a2) v(v2)",
              "alter vinj2 acmag = 0",
              "alter iinj2 acmag = 1",
              f"ac dec {points} {start:g} {stop_hz:g}",
              f"wrdata loop_{name}_amp2_i.txt i(vamm2)",
              "alter iinj2 acmag = 0",
              "destroy all"]
    return "\n".join(lines)


def main(path):
    blocks = "\n\n".join(control_block(name, held, reset) for name, (held, reset) in CONFIGURATIONS.items())
    vcm_caps = "\n".join(f"xdc{index:<3d} vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" for index in range(1, 11))
    text = f"""TRESQ Ki core amplifier loop gain in each held clock phase
* ---------------------------------------------------------------------------
* ki_loop.sp : loop gain of amplifier 2 in the Ki core with its real loads
* ---------------------------------------------------------------------------
* Typed by tools/gen_ki_loop.py; run the script again rather than edit.
*
* The Ki core is driven from bench phases with 1 ns edges, and the Nagaraj
* integrator, the input branch and the next section's input branch load it
* as in the filter. For each configuration the phases run through reset and
* normal cycles and then hold one phase. Nets with no DC path are kept at the
* level the clocked run left, each amplifier input is servoed so its output
* sits at vcm, and .ac breaks amplifier 2's loop at its output port with a
* series voltage and a shunt current (Middlebrook's double injection).
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/build/netlist/levels.spice
.include $ROOT/build/netlist/inbranch.spice
.include $ROOT/build/netlist/ce_trim.spice
.include $ROOT/build/netlist/sw.spice
.include $ROOT/build/netlist/swb.spice
.include $ROOT/build/netlist/amp.spice

.param held  = 1
.param reset = 0

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {{vdd}}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Rin     vcm_src vin     500
{vcm_caps}

* ---- levels and the quiet amplifier input level -----------------------------
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels
xrma    vcmi vcma 0 sky130_fd_pr__res_high_po w=1 l=20
xcma1   vcma 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma2   vcma 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- phases ----------------------------------------------------------------------
* The clocked run follows each waveform; the .op and .ac take the dc level,
* which is the held phase.
{phase_sources()}

* ---- reset gating ------------------------------------------------------------------
* rst gates the phase-2 switches and moves in phase 1; rst_late gates the
* phase-1 switches and moves in phase 2, so no switch changes phase while closed.
Vrst    rst      0      dc {{reset*vdd}} pwl(0 {{reset*vdd}} 1n {{vdd}} {RESET_END * 1e9:.0f}n {{vdd}} {RESET_END * 1e9 + 0.5:g}n {{reset*vdd}})
Vrstl   rst_late 0      dc {{reset*vdd}} pwl(0 {{reset*vdd}} 1n {{vdd}} {LATE_END * 1e9:.0f}n {{vdd}} {LATE_END * 1e9 + 0.5:g}n {{reset*vdd}})
Bp2r    p2_run   0      V = v(p2) * (1 - v(rst) / v(vdd))
Bp2rb   p2_runb  0      V = v(vdd) - v(p2_run)
Bp2s    p2_rst   0      V = v(p2) * v(rst) / v(vdd)
Bp2sb   p2_rstb  0      V = v(vdd) - v(p2_rst)
Bp2dr   p2d_run  0      V = v(p2d) * (1 - v(rst) / v(vdd))
Bp2drb  p2d_runb 0      V = v(vdd) - v(p2d_run)
Bp2ds   p2d_rst  0      V = v(p2d) * v(rst) / v(vdd)
Bp2dsb  p2d_rstb 0      V = v(vdd) - v(p2d_rst)
Bp1dr   p1d_run  0      V = v(p1d) * (1 - v(rst_late) / v(vdd))
Bp1drb  p1d_runb 0      V = v(vdd) - v(p1d_run)
Bp1ds   p1d_rst  0      V = v(p1d) * v(rst_late) / v(vdd)
Bp1dsb  p1d_rstb 0      V = v(vdd) - v(p1d_rst)
Vt0     trim0   0       0
Vt1     trim1   0       0
Vt2     trim2   0       0
Vt3     trim3   0       0
Vt4     trim4   0       {{vdd}}
Vin_en  in_en   0       {{vdd}}
Vinject inject  0       0

* ---- Ki core with its loop open at the probe ---------------------------------
Xdut    v1 cct ccb nbias pbias retbias vcm vcmi vcma p1 p1b p2 p2b p2d p2db
+       p1d_run p1d_runb p1d_rst p1d_rstb a2 v2 s2 vdd 0 ki_core

* ---- Nagaraj integrator, input branch and next section ----------------------
* Amplifier 1 keeps its own loop closed (a1 is v1).
Xnag    v1 v1 v2 cct ccb trim0 trim1 trim2 trim3 trim4 vcm vcmi vcma nbias pbias retbias
+       p1 p1b p1d p1db p2 p2b p2d p2db p2_run p2_runb p2_rst p2_rstb
+       p2d_run p2d_runb p2d_rst p2d_rstb vdd 0 nagaraj
Xin     vin vcm vcmi s2 in_en inject p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 inbranch
Vnext   next_src 0      0.93
Rnext   next_src next_vcmi 50
Rnsum   next_src next_s2   50
Xnext   v2 vcm next_vcmi next_s2 in_en inject p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 inbranch

* ---- probe: series voltage, ammeter, shunt current --------------------------
Vinj2   a2      m2      dc 0 ac 0
Vamm2   m2      v2      0
Iinj2   0       v2      dc 0 ac 0

* ---- DC servo of each amplifier input ---------------------------------------
* The summing node has no DC path in a held phase. A 1 GH choke sets each
* amplifier input so its output sits at vcm, and is open at the loop's
* frequencies. A servo gain of 10 leaves each output within a few mV of vcm
* and keeps the DC loop gain low enough for the .op to converge.
Bsrv1   srv1    0       V = v(vcma) + 0.1 * tanh(10 * (v(v1) - v(vcm)) / 0.1)
Lsrv1   srv1    xnag.n1 1G
Bsrv2   srv2    0       V = v(vcma) + 0.1 * tanh(10 * (v(a2) - v(vcm)) / 0.1)
Lsrv2   srv2    xdut.n2 1G

* ---- keepers of floating nets --------------------------------------------------
* {KEEPERS["gate"]} (boost nodes) or {KEEPERS["plate"]} (plates) to a source that is
* set, before the .op, to the level the clocked run left on the net, and 1 Tohm
* through the clocked run. A second .op with every source 50 mV higher tells
* the floating nets from the driven ones, and the post refuses a run in which
* leakage moved a floating net by more than its limit.
{keepers(KEPT)}

* ---- solver --------------------------------------------------------------------
* 1 Tohm from every net to ground. At ss_hot and ff_hot the transient stopped at
* its first step from the operating point without it.
.options rshunt=1e12

.control
{blocks}

echo "loop_configurations = {len(CONFIGURATIONS)}"
rusage
.endc
.end
"""
    with open(path, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "benches", "ki_loop.sp"))
