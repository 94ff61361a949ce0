#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_amp_loop.py : types the loop-gain bench deck
# ---------------------------------------------------------------------------
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from tresq.loop import AMPLIFIERS, CONFIGURATIONS, SWEEP  # noqa: E402

PERIOD = 100e-9
# Twelve reset cycles are over three of the lossy reset's time constants; at tt
# 12 and 6 moved the least margin by 0.1 degrees from 20 and 10 and cut the
# run by a quarter.
RESET_CYCLES = 12
NORMAL_CYCLES = 6
HOLD = 150e-9
# Without a step limit of its own ngspice takes the saved 20 ns over 50 as one,
# which held the whole clocked run to 0.4 ns steps. Every edge still gets the
# steps that its truncation error asks for.
STEP_LIMIT = 5e-9

# ---- nets without a DC path in some held phase -------------------------------
# Bootstrapped switches: the gate of a closed one floats on its boost
# capacitor, so it is kept at the level the clocked run left it at.
BOOTSTRAPPED = [
    "xdut.xnag.xs1", "xdut.xnag.xd1", "xdut.xnag.xh1n", "xdut.xnag.xh1r",
    "xdut.xnag.xccs", "xdut.xnag.xccr",
    "xdut.xnag.xce.xfixed_top", "xdut.xnag.xce.xfixed_park",
    "xdut.xki.xs2", "xdut.xki.xd2", "xdut.xki.xh2n", "xdut.xki.xh2r",
    "xdut.xki.xat2", "xdut.xki.xat1",
    "xdut.xin.xtop_sample", "xdut.xin.xtop_deliver",
    "xnext.xtop_sample", "xnext.xtop_deliver",
]
PLATES = [
    "xdut.xnag.d1", "xdut.xnag.s1", "xdut.xnag.h1",
    "xdut.xnag.xce.top_fixed", "xdut.xnag.xce.bottom_fixed",
    "xdut.xki.d2", "xdut.xki.h2", "xdut.xki.at", "xdut.xki.ab",
    "xdut.s2", "xdut.cct", "xdut.ccb",
    "xdut.xin.top", "xdut.xin.bottom",
    "xnext.top", "xnext.bottom",
    "xdut.xbus.mux",
]
KEPT = [f"{switch}.gate" for switch in BOOTSTRAPPED] + PLATES

# At ff and 85 C the leakage of the sampled net through s2, d2, at and the
# input branch is about 35 nA, which moved it by 0.65 V through 1 Gohm keepers
# and all but opened the Ki switches. 100 kohm on a plate leaves about 1 mV and
# lets every .op converge by gmin stepping at ff_hot, where 1 Mohm fell back to a
# transient op once. A gate keeps 1 Mohm, so its 0.3 pF boost capacitor tracks
# its switch above 0.5 MHz.
KEEPERS = {"gate": "1meg", "plate": "100k"}
PROBE_SHIFT = 0.05
SAVED = " ".join(["v(a1) v(v1) v(a2) v(v2) i(vamm1) i(vamm2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late)"]
                 + [f"v({node})" for node in KEPT])
PHASES = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]


def clock_pwl():
    """Clock for the reset and normal cycles, then one rising edge and a held level."""
    points = [(0.0, "0")]
    cycles = RESET_CYCLES + NORMAL_CYCLES
    for cycle in range(cycles):
        begin = cycle * PERIOD
        points += [(begin + 1e-9, "{vdd}"), (begin + 50e-9, "{vdd}"), (begin + 51e-9, "0"),
                   (begin + 100e-9, "0")]
    last = cycles * PERIOD
    points += [(last + 1e-9, "{vdd}"), (last + 50e-9, "{vdd}"), (last + 51e-9, "{held*vdd}")]
    text = [f"{time * 1e9:.0f}n {level}" for time, level in points]
    lines, line = [], "+"
    for item in text:
        if len(line) + len(item) > 96:
            lines.append(line)
            line = "+"
        line += " " + item
    lines.append(line)
    return "\n".join(lines)


def keepers(kept):
    lines = []
    for index, node in enumerate(kept):
        lines.append(f"Rk{index:<3d} {node:32s} k{index:<3d} 1T")
        lines.append(f"Vk{index:<3d} k{index:<3d} 0 dc 0")
    return "\n".join(lines)


def release_keepers(kept):
    return [f"alter rk{index} = 1T" for index in range(len(kept))]


def hold_levels(kept, plates, op_file, op_vectors, before_op=()):
    """Keep each net at its clocked level, take the .op and judge the floating nets.

    A net whose keeper is its only DC path follows a shift of its keeper
    source; only such floating nets are judged on how far they moved. Nets
    not in plates belong to bootstrapped switches.
    """
    def kind_of(node):
        return "plate" if node in plates else "gate"

    lines = []
    for index, node in enumerate(kept):
        lines += [f"let level = v({node})[last]", f"alter vk{index} dc = $&level",
                  f"alter rk{index} = {KEEPERS[kind_of(node)]}", f"set kept{index} = $&level"]
    lines += list(before_op) + ["op"]
    for index, node in enumerate(kept):
        lines += [f"let moved = v({node}) - $kept{index}", f"set moved{index} = $&moved",
                  f"let shifted = $kept{index} + {PROBE_SHIFT}", f"alter vk{index} dc = $&shifted"]
    lines += ["op", "let keep_gate = 0", "let keep_plate = 0"]
    for index, node in enumerate(kept):
        worst = f"keep_{kind_of(node)}"
        lines += [f"let follow = (v({node}) - $kept{index} - $moved{index}) / {PROBE_SHIFT}",
                  f"let keep_error = abs($moved{index})",
                  "if follow > 0.5",
                  f"if keep_error > {worst}", f"let {worst} = keep_error", "end",
                  "if keep_error > 5m", f"echo \"floating net {node} moved $&keep_error V\"", "end",
                  "end",
                  f"alter vk{index} dc = $kept{index}"]
    lines += [f"wrdata {op_file} {op_vectors} keep_gate keep_plate", "destroy all"]
    return lines


def control_block(name, held, reset):
    stop = (RESET_CYCLES + NORMAL_CYCLES) * PERIOD + 51e-9 + HOLD
    lines = [f"* ---- {name}", f"alterparam held = {held}", f"alterparam reset = {reset}", "reset"]
    lines += release_keepers(KEPT)
    lines += [f"save {SAVED}",
              f"tran 0.5n {stop * 1e9:.0f}n {stop * 1e9 - 20:.0f}n {STEP_LIMIT * 1e9:g}n",
              "let last = length(time) - 1"]
    lines += hold_levels(KEPT, PLATES, f"loop_{name}_op.txt",
                         "v(a1) v(a2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late)",
                         before_op=["alter rlatch = 1k"])
    (start, stop_hz, points) = SWEEP
    for amp in AMPLIFIERS:
        number = amp[-1]
        lines += [f"alter vinj{number} acmag = 1",
                  f"ac dec {points} {start:g} {stop_hz:g}",
                  f"wrdata loop_{name}_{amp}_v.txt v(a{number}) v(v{number})",
                  f"alter vinj{number} acmag = 0",
                  f"alter iinj{number} acmag = 1",
                  f"ac dec {points} {start:g} {stop_hz:g}",
                  f"wrdata loop_{name}_{amp}_i.txt i(vamm{number})",
                  f"alter iinj{number} acmag = 0",
                  "destroy all"]
    return "\n".join(lines)


def main(path):
    blocks = "\n\n".join(control_block(name, held, reset) for name, (held, reset) in CONFIGURATIONS.items())
    rst_edge = RESET_CYCLES * PERIOD + 10e-9
    phases = " ".join(phase if phase == "p1" else f"xdut.{phase}" for phase in PHASES)
    text = f"""TRESQ amplifier loop gain in each held clock phase
* ---------------------------------------------------------------------------
* amp_loop.sp : loop gain of both amplifiers with their integrator loads
* ---------------------------------------------------------------------------
* Typed by tools/gen_amp_loop.py; run the script again rather than edit.
*
* For each configuration the whole core is clocked through reset and normal
* cycles, and the clock is then held in one phase. Every net that has no DC
* path in that phase is kept at the level the clocked run left it at, and each
* amplifier's input is servoed so its output sits at vcm. The .ac analyses that
* follow break each loop at the amplifier's output port with a series voltage
* and a shunt current (Middlebrook's double injection).
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/spice/tresq.spice

.param held  = 1
.param reset = 0

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {{vdd}}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Rin     vcm_src vin     500

* ---- clock and control pins -------------------------------------------------
* The clocked run follows each waveform; the .op and .ac take the dc level,
* which is the held phase (clk high holds phase 1) and the reset setting.
Vclk    clk_src 0       dc {{held*vdd}} pwl(
{clock_pwl()} )
Rclk    clk_src clk     50
Vrst    rst_int 0       dc {{reset*vdd}} pwl(0 {{vdd}} {rst_edge * 1e9:.0f}n {{vdd}} {rst_edge * 1e9 + 1:.0f}n {{reset*vdd}})
Vt0     trim0   0       0
Vt1     trim1   0       0
Vt2     trim2   0       0
Vt3     trim3   0       0
Vt4     trim4   0       {{vdd}}
Vin_en  in_en   0       {{vdd}}
Vinject inject  0       0
Vbus_en bus_en  0       0
Vbussel bus_sel 0       0
Vring   ring    0       0

* ---- filter with both loops open at their probes ---------------------------
Xdut vdd 0 vcm ibias clk trim0 trim1 trim2 trim3 trim4 vin v2 tbus
+    in_en inject rst_int bus_en bus_sel ring p1 a1 v1 a2 tresq_core
Ctbus   tbus    0       10p

* ---- reset latch ----------------------------------------------------------------
* The latch that carries rst_int to the phase-1 switches is opaque in a held
* phase 1, and a plain .op settles it at 0 even in reset. Before the .op its
* storage node is tied through 1 kohm to the state it holds in that
* configuration, which draws no current once the latch agrees. The post checks
* rst_late.
.param rlatch = 1T
Rlatch  xdut.xrl.a_560_47# latch_level {{rlatch}}
Vlatch  latch_level 0 dc {{reset*vdd}}

* ---- next section's input branch on v2 -------------------------------------
* It takes the core's own phases, so its CJ loads v2 in the held phase as the
* next section would.
Vnext   next_src 0      0.93
Rnext   next_src next_vcmi 50
Rnsum   next_src next_s2   50
Xnext   v2 vcm next_vcmi next_s2 in_en inject {phases} vdd 0 inbranch

* ---- probes: series voltage, ammeter, shunt current ------------------------
Vinj1   a1      m1      dc 0 ac 0
Vamm1   m1      v1      0
Iinj1   0       v1      dc 0 ac 0
Vinj2   a2      m2      dc 0 ac 0
Vamm2   m2      v2      0
Iinj2   0       v2      dc 0 ac 0

* ---- DC servo of each amplifier input ---------------------------------------
* The summing node has no DC path in a held phase. A 1 GH choke sets each
* amplifier input so its output sits at vcm, and is open at the loop's
* frequencies.
Bsrv1   srv1    0       V = v(xdut.vcma) + 0.1 * tanh(1000 * (v(a1) - v(vcm)) / 0.1)
Lsrv1   srv1    xdut.xnag.n1    1G
Bsrv2   srv2    0       V = v(xdut.vcma) + 0.1 * tanh(1000 * (v(a2) - v(vcm)) / 0.1)
Lsrv2   srv2    xdut.xki.n2     1G

* ---- keepers of floating nets --------------------------------------------------
* {KEEPERS["gate"]} (gates) or {KEEPERS["plate"]} (plates) to a source that is set,
* before the .op, to the level the clocked run left on the net. Each keeper is
* 1 Tohm through the clocked run, where it would drain a boosted gate. A second
* .op with every source 50 mV higher tells the nets that float (they follow)
* from those that a closed switch drives, and the post refuses a run in which
* leakage moved a floating net by more than its limit.
{keepers(KEPT)}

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
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "benches", "amp_loop.sp"))
