#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ki_core_pex.py : merges the extracted Ki core's transistor fingers
# ---------------------------------------------------------------------------
"""Write the extracted Ki core with each device's fingers as one instance.

Magic extracts every finger of a transistor as its own device, which gives
the core 253 instances in place of its 92 and makes a whole-filter transient
half again as slow. Fingers that share gate, bulk, model, length and both
diffusion nets are merged into one device with nf fingers, the total width,
and the diffusion areas and perimeters of each net summed. Capacitors,
resistors and MiM units pass through unchanged.
"""

import argparse
import sys
from collections import OrderedDict

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SIZES = ("ad", "pd", "as", "ps", "w", "l")


def parse_mosfet(fields):
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, _, value = item.partition("=")
        if key not in SIZES or not value:
            raise ValueError(f"{name}: unexpected parameter '{item}'")
        params[key] = float(value)
    missing = [key for key in SIZES if key not in params]
    if missing:
        raise ValueError(f"{name}: missing {', '.join(missing)}")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Return the netlist lines with parallel fingers merged, and the counts."""
    groups = OrderedDict()
    out = []
    fingers = 0
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOSFETS:
            name, drain, gate, source, bulk, model, p = parse_mosfet(fields)
            key = (model, gate, bulk, p["l"], frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source,
                               "area": {}, "perimeter": {}, "w": 0.0, "nf": 0}
                out.append(key)
            group = groups[key]
            for net, area, perimeter in ((drain, p["ad"], p["pd"]), (source, p["as"], p["ps"])):
                group["area"][net] = group["area"].get(net, 0.0) + area
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
            group["w"] += p["w"]
            group["nf"] += 1
            fingers += 1
        else:
            out.append(line)

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, gate, bulk, length, _ = item
        g = groups[item]
        drain, source = g["drain"], g["source"]
        if drain == source:
            ad = as_ = g["area"][drain] / 2
            pd = ps = g["perimeter"][drain] / 2
        else:
            ad, as_ = g["area"][drain], g["area"][source]
            pd, ps = g["perimeter"][drain], g["perimeter"][source]
        text.append(f"{g['name']} {drain} {gate} {source} {bulk} {model} "
                    f"w={g['w']:.6g} l={length:.6g} nf={g['nf']} "
                    f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
    return text, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's flat netlist of ki_core")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    with open(args.extracted) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt ki_core") for line in lines):
        sys.exit(f"{args.extracted}: no .subckt ki_core")
    text, fingers, devices = merge(lines)
    if devices == 0:
        sys.exit(f"{args.extracted}: no transistor found")

    header = [f"* ki_core extracted by Magic, fingers merged by layout/ki_core_pex.py from {args.extracted}",
              f"* {fingers} fingers as {devices} devices"]
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + [line for line in text if not line.startswith("* ki_core, extracted")]) + "\n")
    print(f"ki_core_pex: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main()
