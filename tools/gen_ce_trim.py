#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ce_trim.py : types the CE trim array schematic
# ---------------------------------------------------------------------------
"""Type xschem/ce_trim.sch: CE as fixed units plus five binary trim groups.

The gate logic helpers are shared with gen_inbranch.py.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from xsch import Schematic  # noqa: E402
from tresq.synthesis import built, ce_fixed_units  # noqa: E402
from gen_arrays import BOTTOM_LOAD, FRINGE, WIRE_LOAD  # noqa: E402

BITS = 5
PHASES = ["join", "joinb", "park", "parkb", "p2d", "p2db"]
SUPPLIES = {"vdd": "vdd", "vss": "vss"}

# gate sizes (um)
NAND_N = 4          # series stack, about one 2 um device
NAND_P = 3
INV_N = 2           # drives one switch gate within 0.5 ns
INV_P = 4
PASS_N = 2          # always-on pass gate, one inverter delay
PASS_P = 4
SELECT_W = 20       # static trim select, settles a 16-unit group within 1 ns


# ---- gate logic in transistors ----------------------------------------------
def inverter(sheet, name, x, y, source, output, note=None):
    sheet.mos("pfet", f"MP{name}", x, y, output, source, "vdd", "vdd", INV_P, 0.15, note)
    sheet.mos("nfet", f"MN{name}", x, y + 80, output, source, "vss", "vss", INV_N, 0.15, None)


def nand(sheet, name, x, y, inputs, output):
    below = "vss"
    for index, source in enumerate(inputs):
        sheet.mos("pfet", f"MP{name}_{index}", x + 60 * index, y, output, source, "vdd", "vdd", NAND_P, 0.15,
                  "NAND, series NMOS doubled" if index == 0 else None)
        above = output if index == len(inputs) - 1 else f"{output}_{index}"
        sheet.mos("nfet", f"MN{name}_{index}", x + 60 * index, y + 80 + 60 * index, above, source, below,
                  "vss", NAND_N, 0.15, None)
        below = above


def pass_gate(sheet, name, x, y, source, output):
    sheet.mos("pfet", f"MP{name}", x, y, output, "vss", source, "vdd", PASS_P, 0.15,
              "always on, matches the inverter delay")
    sheet.mos("nfet", f"MN{name}", x, y + 80, source, "vdd", output, "vss", PASS_N, 0.15, None)


def gated_pair(sheet, name, x, y, inputs, on):
    """on = AND(inputs) and its complement on + 'b', both one stage after the NAND.

    The complement passes a pass gate instead of a second inverter, so on and
    onb cross together and a bootstrapped switch never has its bottom plate
    pulled down while its gate is still high.
    """
    low = f"{on}_n"
    nand(sheet, name, x, y, inputs, low)
    inverter(sheet, f"{name}i", x + 200, y, low, on)
    pass_gate(sheet, f"{name}p", x + 300, y, low, on + "b")


# ---- unit arrays ----------------------------------------------------------------
def unit_array(sheet, label, count, top, bottom, x, y, columns=30):
    for unit in range(count):
        sheet.cap(f"C{label}_{unit + 1}", x + 40 * (unit % columns), y + 90 * (unit // columns), top, bottom,
                  note=f"{label}, {count} units" if unit == 0 else None)
    sheet.instance("capa.sym", f"Ct{label}", x - 100, y, {"p": top, "m": "vss"},
                   f"value={count * WIRE_LOAD * 1e-15:.4g}", note="estimated top-plate wiring")
    sheet.instance("capa.sym", f"Cb{label}", x - 100, y + 90, {"p": bottom, "m": "vss"},
                   f"value={count * (WIRE_LOAD + BOTTOM_LOAD) * 1e-15:.4g}",
                   note="estimated bottom plate and wiring")
    sheet.instance("capa.sym", f"Cf{label}", x - 200, y, {"p": top, "m": bottom},
                   f"value={count * FRINGE * 1e-15:.4g}", note="estimated plate-to-plate fringe")
    return y + 90 * ((count + columns - 1) // columns) + 150


def main(path):
    fixed = ce_fixed_units(built())
    sheet = Schematic("ce_trim.sch : CE of the Nagaraj integrator, fixed and binary units")
    ports = [("iopin", "v2"), ("iopin", "s1"), ("iopin", "vcmi")] + [("ipin", f"trim{bit}") for bit in range(BITS)]
    ports += [("ipin", name) for name in PHASES]
    ports += [("iopin", "vcm"), ("iopin", "vdd"), ("iopin", "vss")]
    for kind, net in ports:
        sheet.port(kind, net)

    # ---- fixed units, joined in every phase 2 --------------------------------
    # S1 is the a side of every bootstrapped switch, so the boot charge comes
    # from the summing node and not from a floating plate.
    y = -600
    # In reset the top plate is parked on vcmi instead, so V2 settling
    # through CE does not kick V1.
    sheet.instance("swb.sym", "xfixed_top", 0, y, dict(SUPPLIES, a="s1", b="top_fixed", on="join", onb="joinb"),
                   note="fixed units onto S1 in phase 2")
    sheet.instance("swb.sym", "xfixed_park", 0, y + 120,
                   dict(SUPPLIES, a="vcmi", b="top_fixed", on="park", onb="parkb"),
                   note="fixed units onto vcmi in phase 2 of reset")
    sheet.instance("sw.sym", "xfixed_bottom", 0, y + 240,
                   dict(SUPPLIES, a="v2", b="bottom_fixed", on="p2d", onb="p2db"),
                   note="fixed units onto V2 in phase 2, opens after S1")
    y = unit_array(sheet, "fixed", fixed, "top_fixed", "bottom_fixed", 700, y)

    # ---- binary groups -------------------------------------------------------------
    # Every group's top plate stays on the fixed units' top plate. The trim bit
    # statically puts a group's bottom plate either beside the fixed bottom
    # plate (counted in CE) or on vcm (unused). An unused group then adds only
    # capacitance to S1 in phase 2 and carries no charge, and no group needs
    # clocked switches or gates of its own.
    for bit in range(BITS):
        code, spare, bottom = f"trim{bit}", f"trim{bit}_n", f"bottom{bit}"
        inverter(sheet, f"T{bit}", -1400, y, code, spare, note="trim bit complement")
        sheet.mos("nfet", f"MS{bit}", -900, y, "bottom_fixed", code, bottom, "vss", SELECT_W, 0.15,
                  "static select into CE, 2 units of Ron margin at 0.65 V" if bit == 0 else None)
        sheet.mos("nfet", f"MU{bit}", -700, y, "vcm", spare, bottom, "vss", SELECT_W, 0.15,
                  "static park on vcm while unused" if bit == 0 else None)
        y = max(unit_array(sheet, f"bit{bit}", 2 ** bit, "top_fixed", bottom, 700, y), y + 300)
    sheet.write(path, "tools/gen_ce_trim.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "xschem", "ce_trim.sch"))
