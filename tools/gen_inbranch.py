#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_inbranch.py : types the input branch schematic (CJ)
# ---------------------------------------------------------------------------
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from xsch import Schematic  # noqa: E402
from tresq.synthesis import built, unit_counts  # noqa: E402
from gen_arrays import BOTTOM_LOAD, FRINGE, WIRE_LOAD  # noqa: E402
from gen_ce_trim import SUPPLIES, gated_pair, inverter  # noqa: E402

PHASES = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]


def main(path):
    units = unit_counts(built())["CJ"]
    sheet = Schematic("inbranch.sch : CJ fed from vin, vcm or vss")
    ports = [("iopin", "vin"), ("iopin", "vcm"), ("iopin", "vcmi"), ("iopin", "s2"),
             ("ipin", "in_en"), ("ipin", "inject")] + [("ipin", name) for name in PHASES]
    ports += [("iopin", "vdd"), ("iopin", "vss")]
    for kind, net in ports:
        sheet.port(kind, net)

    # ---- source select in phase 2 ----------------------------------------------
    # inject wins over in_en, so vin and vss are never joined.
    inverter(sheet, "I0", -1400, -600, "in_en", "in_en_n", note="control complements")
    inverter(sheet, "I1", -1400, -400, "inject", "inject_n")
    gated_pair(sheet, "V", -1200, -600, ["p2d", "in_en", "inject_n"], "take_vin")
    gated_pair(sheet, "C", -1200, -300, ["p2d", "in_en_n", "inject_n"], "take_vcm")
    gated_pair(sheet, "G", -1200, 0, ["p2d", "inject"], "take_vss")

    # ---- plate switches --------------------------------------------------------------
    # The a side of each bootstrapped switch is the stiff node (vcmi, S2).
    table = [
        ("swb", "xtop_sample", "vcmi", "p2", "p2b", "top plate on vcmi in phase 2"),
        ("swb", "xtop_deliver", "s2", "p1", "p1b", "top plate onto S2 in phase 1"),
        ("sw", "xbottom_vin", "vin", "take_vin", "take_vinb", "normal input"),
        ("sw", "xbottom_vcm", "vcm", "take_vcm", "take_vcmb", "held on vcm in test"),
        ("sw", "xbottom_vss", "vss", "take_vss", "take_vssb", "one inject packet"),
        ("sw", "xbottom_rest", "vcm", "p1d", "p1db", "bottom plate on vcm in phase 1"),
    ]
    for row, (kind, name, a, on, onb, note) in enumerate(table):
        plate = "top" if kind == "swb" else "bottom"
        sheet.instance(f"{kind}.sym", name, 0, -600 + 120 * row, dict(SUPPLIES, a=a, b=plate, on=on, onb=onb),
                       note=note)

    # ---- CJ -------------------------------------------------------------------------
    for unit in range(units):
        sheet.cap(f"C{unit + 1}", 700 + 40 * (unit % 16), 200 + 90 * (unit // 16), "top", "bottom",
                  note=f"CJ, {units} units" if unit == 0 else None)
    sheet.instance("capa.sym", "Ctop", 600, 200, {"p": "top", "m": "vss"},
                   f"value={units * WIRE_LOAD * 1e-15:.4g}", note="estimated top-plate wiring")
    sheet.instance("capa.sym", "Cbottom", 600, 300, {"p": "bottom", "m": "vss"},
                   f"value={units * (WIRE_LOAD + BOTTOM_LOAD) * 1e-15:.4g}",
                   note="estimated bottom plate and wiring")
    sheet.instance("capa.sym", "Cfringe", 500, 200, {"p": "top", "m": "bottom"},
                   f"value={units * FRINGE * 1e-15:.4g}", note="estimated plate-to-plate fringe")
    sheet.write(path, "tools/gen_inbranch.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "xschem", "inbranch.sch"))
