#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_testbus.py : types the test-bus schematic
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from xsch import Schematic  # noqa: E402

UNITS_COUPLING = 28


def main(path):
    sheet = Schematic("testbus.sch : test-bus mux and AC-coupled source follower")
    for kind, net in (("ipin", "v1"), ("ipin", "v2"), ("ipin", "bus_en"), ("ipin", "bus_sel"),
                      ("ipin", "ring"), ("ipin", "nbias"), ("opin", "tbus"),
                      ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)

    # select logic
    sheet.cell("and2b_1", "x1", -400, -400, {"A_N": "bus_sel", "B": "bus_en", "X": "on_v1"})
    sheet.cell("and2_1", "x2", -400, -250, {"A": "bus_sel", "B": "bus_en", "X": "on_v2"})
    sheet.cell("inv_1", "x3", -400, -120, {"A": "on_v1", "Y": "on_v1b"})
    sheet.cell("inv_1", "x4", -400, -40, {"A": "on_v2", "Y": "on_v2b"})

    # mux
    switch = {"vdd": "vdd", "vss": "vss"}
    sheet.instance("sw.sym", "x5", 0, -400, dict(switch, a="v1", b="mux", on="on_v1", onb="on_v1b"),
                   note="V1 leg")
    sheet.instance("sw.sym", "x6", 0, -250, dict(switch, a="v2", b="mux", on="on_v2", onb="on_v2b"),
                   note="V2 leg")

    # coupling capacitor
    for unit in range(UNITS_COUPLING):
        sheet.cap(f"C{unit + 1}", 300 + 40 * (unit % 14), -400 + 100 * (unit // 14), "gate", "mux",
                  note="2 pF coupling, 28 units" if unit == 0 else None)

    # gate hold at vdd through RESET and SETTLE
    sheet.mos("pfet", "M1", 300, -100, "gate", "ring", "vdd", "vdd", 0.42, 1,
              "gate held at vdd until ring, so the sink keeps 0.7 V or more. Narrow and long because the "
              "ring lifts the gate up to 60 mV above vdd, where M1 conducts and drifts the gate")

    # follower and its sink
    sheet.mos("nfet", "M2", 300, 100, "vdd", "gate", "tbus", "tbus", 20, 0.5,
              "follower, body on source (deep n-well) for a flat gain, 60 to 65 uA", fingers=4)
    sheet.mos("nfet", "M3", 300, 300, "tbus", "bus_en", "sink", "vss", 10, 0.15,
              "enable, off in normal operation. Runs saturated as a cascode of the sink")
    sheet.mos("nfet", "M4", 300, 500, "sink", "nbias", "vss", "vss", 40, 1,
              "sink, about 6 times the 10 uA reference (L = 1 against 2)", fingers=4)
    sheet.write(path, "tools/gen_testbus.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "xschem", "testbus.sch"))
