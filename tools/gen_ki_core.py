#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ki_core.py : types the Ki integrator core schematic
# ---------------------------------------------------------------------------
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from xsch import Schematic, symbol_pins  # noqa: E402
from tresq.synthesis import built, unit_counts  # noqa: E402
from gen_arrays import BOTTOM_LOAD as BOTTOM_PLATE_FF, FRINGE as FRINGE_FF, WIRE_LOAD as WIRE_FF  # noqa: E402

PHASES = ["p1", "p1b", "p2", "p2b", "p2d", "p2db", "p1d_run", "p1d_runb", "p1d_rst", "p1d_rstb"]
AMP_OWN = {"inp", "inn", "out", "vdd", "vss"}


def array(sheet, name, units, top, bottom, x0, y0, columns=40):
    for unit in range(units):
        sheet.cap(f"C{name}{unit + 1}", x0 + 40 * (unit % columns), y0 + 90 * (unit // columns),
                  top, bottom, note=f"{name}, {units} units" if unit == 0 else None)
    rows = (units + columns - 1) // columns
    return y0 + 90 * rows + 120


def parasitic(sheet, name, net, farads, x, y):
    sheet.instance("capa.sym", name, x, y, {"p": net, "m": "vss"}, f"value={farads:.4g}",
                   note=f"estimated plate and wire load on {net}")


def main(path):
    units = unit_counts(built())
    amp_bias = [pin for pin in symbol_pins("amp.sym") if pin not in AMP_OWN]

    sheet = Schematic("ki_core.sch : Ki integrator with its amplifier, switches and CB/CC array")
    for net in ["v1", "cct", "ccb"] + amp_bias + ["vcm", "vcmi", "vcma"]:
        sheet.port("iopin", net)
    for net in PHASES:
        sheet.port("ipin", net)
    # The amplifier output has its own port, joined to v2 one level up, so a
    # loop-gain bench can break the loop there.
    for net in ["a2", "v2", "s2"]:
        sheet.port("iopin", net)
    sheet.port("iopin", "vdd")
    sheet.port("iopin", "vss")

    # amplifier
    nets = {"inp": "vcma", "inn": "n2", "out": "a2", "vdd": "vdd", "vss": "vss"}
    nets.update({pin: pin for pin in amp_bias})
    sheet.instance("amp.sym", "xamp", -400, -600, nets, note="amplifier 2")

    # switches
    switch = {"vdd": "vdd", "vss": "vss"}
    table = [
        ("swb", "xs2",  "s2",  "vcmi", "p2",       "S2 tied to vcmi in the hold phase"),
        ("swb", "xd2",  "d2",  "s2",   "p1",       "CB joins S2 while integrating"),
        ("swb", "xh2n", "h2",  "n2",   "p2",       "Ch2 holds V2 in phase 2"),
        ("swb", "xh2r", "h2",  "vcmi", "p1",       "Ch2 samples V2 in phase 1"),
        ("swb", "xat2", "at",  "vcmi", "p2",       "CA samples against vcmi"),
        ("swb", "xat1", "at",  "s2",   "p1",       "CA delivers to S2"),
        ("sw",  "xab2", "ab",  "v1",   "p2d",      "CA bottom plate on V1"),
        ("sw",  "xab1", "ab",  "vcm",  "p1d_run",  "CA bottom plate on vcm"),
        ("sw",  "xab4", "ab",  "v2",   "p1d_rst",  "reset: V2 in place of vcm, V2 follows V1"),
    ]
    for row, (kind, name, a, b, phase, note) in enumerate(table):
        sheet.instance(f"{kind}.sym", name, 0, -600 + 120 * row,
                       dict(switch, a=a, b=b, on=phase, onb=phase + "b"),
                       note=note)

    # capacitor arrays
    y = 600
    y = array(sheet, "B", units["CB"], "d2", "v2", 0, y)
    y = array(sheet, "C", units["CC"], "cct", "ccb", 0, y)
    y = array(sheet, "A", units["CA"], "at", "ab", 0, y)
    y = array(sheet, "S", units["Cs2"], "n2", "s2", 0, y)
    y = array(sheet, "H", units["Ch2"], "h2", "v2", 0, y)

    # estimated loads
    loads = [
        ("d2", units["CB"] * WIRE_FF),
        ("v2", units["CB"] * (BOTTOM_PLATE_FF + WIRE_FF) + units["Ch2"] * (BOTTOM_PLATE_FF + WIRE_FF)),
        ("cct", units["CC"] * WIRE_FF),
        ("ccb", units["CC"] * (BOTTOM_PLATE_FF + WIRE_FF)),
        ("at", units["CA"] * WIRE_FF),
        ("ab", units["CA"] * (BOTTOM_PLATE_FF + WIRE_FF)),
        ("n2", units["Cs2"] * WIRE_FF),
        ("s2", units["Cs2"] * (BOTTOM_PLATE_FF + WIRE_FF)),
        ("h2", units["Ch2"] * WIRE_FF),
    ]
    for index, (net, femto) in enumerate(loads):
        parasitic(sheet, f"Cp{index + 1}", net, femto * 1e-15, -800, 600 + 120 * index)

    # plate-to-plate fringe; named Cp so that the LVS netlist drops it too
    fringes = [("CB", "d2", "v2"), ("CC", "cct", "ccb"), ("CA", "at", "ab"), ("Cs2", "n2", "s2"),
               ("Ch2", "h2", "v2")]
    for index, (name, top, bottom) in enumerate(fringes):
        sheet.instance("capa.sym", f"Cp{len(loads) + index + 1}", -1000, 600 + 120 * index,
                       {"p": top, "m": bottom}, f"value={units[name] * FRINGE_FF * 1e-15:.4g}",
                       note=f"estimated plate-to-plate fringe of {name}")
    sheet.write(path, "tools/gen_ki_core.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "xschem", "ki_core.sch"))
