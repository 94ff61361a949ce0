# -----------------------------------------------------------------------------
# model_bench.py : z-domain model from block benches against a ring-down
# -----------------------------------------------------------------------------
import dataclasses
import json
import math
import os
import re
import sys

import numpy as np

from tresq import bench

BOLTZMANN = 1.380649e-23
CODE = 16
CYCLES_VARIABLE = "TRESQ_RING_CYCLES"
PARAMETERS_FILE = "model_parameters.json"

CLOCK_SOURCE_DELAY = 0.5e-9                  # ring-down clk crosses half supply 0.5 ns into the period
CLOSURE_TOLERANCE = 0.05e-9                  # s, edges against the period
HOLD_LIMIT = 1e-3                            # V, servo error at vcm
CURVE_SPAN = 0.29                            # V, least reach of the swing either side
OFFSET_TOLERANCE = 0.2e-3                    # V, curve at vcm against the fine sweep
GAIN_AGREEMENT = 0.02                        # .ac gain at 1 kHz against the DC slope
KTC_RATIO_LIMITS = (0.5, 1.5)                # sampled variance over kT/C
SPICE_TOTAL_AGREEMENT = 0.01                 # own integral against ngspice's total, relative

# capacitor: its label in the decks
CAPACITORS = {
    "CA":  "ca",  "CB":  "cb",  "CC":  "cc",  "CD":  "cd",  "CE":  "ce",
    "CJ":  "cj",  "Cs1": "cs1", "Ch1": "ch1", "Cs2": "cs2", "Ch2": "ch2",
}
UNIT_NAMES = ("CA", "CB", "CC", "CD", "CJ", "CE_fixed", "Cs1", "Ch1", "Cs2", "Ch2")

# amp_ac configurations: amplifier, phase
CONFIGURATIONS = {
    "n1": ("nagaraj", 1),
    "n2": ("nagaraj", 2),
    "k1": ("ki", 1),
    "k2": ("ki", 2),
}


class MeasureError(bench.BenchError):
    """A block record that gives no model parameter."""


# ---- log figures ------------------------------------------------------------------

def figure(text, name):
    """A finite value that the deck printed as 'name = number'."""
    try:
        value = bench.log_value(text, name)
    except bench.BenchError as error:
        raise MeasureError(str(error)) from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def analysis_seconds(text, deck):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", text)
    if not match:
        raise MeasureError(f"{deck}: the log gives no total analysis time")
    try:
        seconds = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{deck}: analysis time is not a number: {match.group(1)!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise MeasureError(f"{deck}: analysis time {seconds} is not a time")
    return seconds


def read_table(path, columns):
    """Rows of a wrdata file, every row exactly `columns` finite numbers."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no record written")
    rows = [line.split() for line in open(path) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty record")
    if any(len(row) != columns for row in rows):
        raise MeasureError(f"{path}: garbled record, expected {columns} columns in every row")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value in the record is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value in the record is not finite")
    return table


# ---- clock edges -------------------------------------------------------------------

def clock_edges(text):
    """Period and edges of p1, p1d, p2 and p2d, in s after p1 rises.

    The edges are chained from p1's rise through the widths, delays and the
    two gaps, and the chain must close on the period.
    """
    ns = {name: figure(text, f"{name}_ns") * 1e-9 for name in (
        "period", "p1_width", "p2_width", "p1d_delay", "p2d_delay",
        "p1d_rise_delay", "p2d_rise_delay", "gap12", "gap21")}
    p1 = (0.0, ns["p1_width"])
    p1d = (ns["p1d_rise_delay"], p1[1] + ns["p1d_delay"])
    p2_rise = p1d[1] + ns["gap12"]
    p2 = (p2_rise, p2_rise + ns["p2_width"])
    p2d = (p2[0] + ns["p2d_rise_delay"], p2[1] + ns["p2d_delay"])
    closure = p2d[1] + ns["gap21"] - ns["period"]
    if abs(closure) > CLOSURE_TOLERANCE:
        raise MeasureError(f"clock edges miss the period by {closure * 1e9:.3f} ns")
    edges = {"p1": p1, "p1d": p1d, "p2": p2, "p2d": p2d}
    for name, (rise, fall) in edges.items():
        if not 0 <= rise < fall <= ns["period"]:
            raise MeasureError(f"{name} edges {rise * 1e9:.2f} and {fall * 1e9:.2f} ns out of order")
    return ns["period"], edges


def read_instants(text, period):
    """The ring-down's read instants, moved to a period that starts at p1's rise."""
    shift = CLOCK_SOURCE_DELAY + figure(text, "clk_to_p1_ns") * 1e-9
    instants = {net: instant - shift for net, instant in bench.SAMPLE_PHASE.items()}
    for net, instant in instants.items():
        if not 0 < instant < period:
            raise MeasureError(f"{net} is read {instant * 1e9:.2f} ns into the period, outside it")
    return instants


# ---- switches ---------------------------------------------------------------------

def on_resistance(text):
    """sw at the signal level and swb at the summing-node level."""
    ron = {"sw": figure(text, "ron_sw_0p45"), "swb": figure(text, "ron_swb_0p93")}
    for kind, ohms in ron.items():
        if ohms <= 0:
            raise MeasureError(f"on-resistance of {kind} is {ohms} ohm")
    return ron


# ---- amplifier DC curve --------------------------------------------------------------

def dc_curve(path, text):
    """Gain, offset and the curve of inn - inp against the output about vcm."""
    table = read_table(path, 4)
    target, swing, inputs = table[:, 0], table[:, 1], table[:, 3]
    if np.any(np.abs(swing - target) > HOLD_LIMIT):
        worst = np.max(np.abs(swing - target))
        raise MeasureError(f"the servo lost the output by {worst * 1e3:.2f} mV")
    if np.any(np.diff(swing) <= 0):
        raise MeasureError("the output does not rise through the sweep")
    if swing[0] > -CURVE_SPAN or swing[-1] < CURVE_SPAN:
        raise MeasureError(f"the sweep reaches {swing[0]:.3f} to {swing[-1]:.3f} V, not +-{CURVE_SPAN} V")
    if np.any(np.diff(inputs) >= 0):
        raise MeasureError("inn - inp does not fall as the output rises")

    gain = figure(text, "gain")
    offset = figure(text, "offset_mv") * 1e-3
    if gain <= 0:
        raise MeasureError(f"gain at vcm is {gain}")
    at_vcm = float(np.interp(0.0, swing, inputs))
    if abs(at_vcm - offset) > OFFSET_TOLERANCE:
        raise MeasureError(f"the curve crosses vcm at {at_vcm * 1e3:.3f} mV, "
                           f"the fine sweep at {offset * 1e3:.3f} mV")
    return {"gain": gain, "offset": offset, "curve_out": tuple(swing), "curve_in": tuple(inputs - at_vcm)}


def swing_gain(curve_out, curve_in, end):
    """Mean gain from vcm to one end of the swing (end -1 or +1)."""
    index = 0 if end < 0 else -1
    return -curve_out[index] / curve_in[index]


# ---- amplifier AC response --------------------------------------------------------------

def two_pole(frequency, response):
    """Two-pole fit of an open-loop response at its unity-gain frequency.

    A0 / ((1 + j f/f1)(1 + j f/f2)) is matched in gain and phase where |A|
    falls through 1. With x = fu/f, the phase gives atan(x1) + atan(x2) = theta
    and the magnitude A0 cos(theta) = 1 - x1 x2, so x1 + x2 = A0 sin(theta).
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep has no rising frequency grid")
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response))
    gain = magnitude[0]
    if abs(phase[0]) > math.radians(5) or gain <= 1:
        raise MeasureError(f"the sweep does not start flat: gain {gain:.3g}, "
                           f"phase {math.degrees(phase[0]):.1f} deg")

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls through 1")
    k = below[0]
    position = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_unity = math.log(frequency[k - 1]) + position * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    unity = math.exp(log_unity)
    theta = -(phase[k - 1] + position * (phase[k] - phase[k - 1]))
    if not 0 < theta < math.pi:
        raise MeasureError(f"phase at unity gain is {-math.degrees(theta):.1f} deg")

    product = 1 - gain * math.cos(theta)
    total = gain * math.sin(theta)
    discriminant = total * total - 4 * product
    if product <= 0 or discriminant < 0:
        raise MeasureError(f"no two real poles give gain {gain:.3g} and phase "
                           f"{-math.degrees(theta):.1f} deg at {unity / 1e6:.2f} MHz")
    root = math.sqrt(discriminant)
    dominant, second = (total + root) / 2, (total - root) / 2
    return {"gain": gain, "gbw": gain * unity / dominant, "pole2": unity / second,
            "unity": unity, "margin": 180 - math.degrees(theta)}


def phase_fits(fits, amplifier):
    """Fits of one amplifier as (phase 1, phase 2)."""
    chosen = {phase: fits[name] for name, (owner, phase) in CONFIGURATIONS.items() if owner == amplifier}
    if set(chosen) != {1, 2}:
        raise MeasureError(f"no fit of the {amplifier} amplifier in both phases")
    return chosen[1], chosen[2]


def ac_responses(path):
    """Frequency and the four open-loop responses of amp_ac."""
    table = read_table(path, 3 * len(CONFIGURATIONS))
    frequency = table[:, 0]
    responses = {}
    for index, name in enumerate(CONFIGURATIONS):
        if not np.allclose(table[:, 3 * index], frequency, rtol=1e-9):
            raise MeasureError(f"{path}: the {name} sweep has its own frequency grid")
        responses[name] = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
    return frequency, responses


def ac_figures(folder, text, dc_gain):
    """GBW and second pole of each amplifier in each phase, and the input capacitance."""
    for name in CONFIGURATIONS:
        held = figure(text, f"hold_{name}_mv") * 1e-3
        if abs(held) > HOLD_LIMIT:
            raise MeasureError(f"the {name} servo holds the output {held * 1e3:.2f} mV from vcm")
    input_cap = figure(text, "input_cap_ff") * 1e-15
    if input_cap <= 0:
        raise MeasureError(f"input capacitance is {input_cap}")

    frequency, responses = ac_responses(os.path.join(folder, "amp_ac.txt"))
    fits = {name: two_pole(frequency, response) for name, response in responses.items()}
    for name, result in fits.items():
        if abs(result["gain"] / dc_gain - 1) > GAIN_AGREEMENT:
            raise MeasureError(f"{name}: gain {result['gain']:.2f} at the start of the sweep, "
                               f"{dc_gain:.2f} from the DC curve")
    return fits, input_cap


# ---- sampled noise -------------------------------------------------------------------

def integrate_density(frequency, density):
    """Integral of density^2 over frequency, each segment taken as a power law."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("the noise sweep has no rising frequency grid")
    if np.any(power <= 0):
        raise MeasureError("the noise density is not positive")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def sampled_noise(folder, text, counts, temperature, fringe=0.0):
    """Sampled variance of each capacitor with each switch kind, and its ratio to kT/C.

    The unit is the kit's device at the corner with the arrays' fringe added.
    """
    if "Using SPARSE 1.3 as Direct Linear Solver" not in text or "Using KLU" in text:
        raise MeasureError("the noise deck did not run on the SPARSE solver")
    unit = figure(text, "unit_ff") * 1e-15 + fringe
    if unit <= 0:
        raise MeasureError(f"unit capacitance is {unit}")
    kelvin = temperature + 273.15
    variances, ratios = {}, {}
    for capacitor, label in CAPACITORS.items():
        capacitance = counts[capacitor] * unit
        for kind in ("sw", "swb"):
            table = read_table(os.path.join(folder, f"ktc_{kind}_{label}.txt"), 2)
            variance = integrate_density(table[:, 0], table[:, 1])
            spice = (figure(text, f"spice_{kind}_{label}_uv") * 1e-6) ** 2
            if abs(variance / spice - 1) > SPICE_TOTAL_AGREEMENT:
                raise MeasureError(f"{kind} on {capacitor}: {variance:.4g} V2 integrated, "
                                   f"ngspice gives {spice:.4g} V2")
            ratio = variance * capacitance / (BOLTZMANN * kelvin)
            if not KTC_RATIO_LIMITS[0] <= ratio <= KTC_RATIO_LIMITS[1]:
                raise MeasureError(f"{kind} on {capacitor} samples {ratio:.3f} kT/C; "
                                   "the switch is not closed or the record is wrong")
            variances[(kind, capacitor)] = variance
            ratios[(kind, capacitor)] = ratio
    return unit, variances, ratios


# ---- netlist counts and plate loads ---------------------------------------------------

def per_unit(path, elements, what):
    """Per-unit value of each named capacitor of the unit arrays, equal in every array."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no unit arrays")
    text = open(path).read()
    values = []
    for name, body in re.findall(r"(?ms)^\.subckt (\S+) top bottom vss\n(.*?)^\.ends", text):
        units = len(re.findall(r"(?m)^XU\d+ ", body))
        found = [re.search(rf"(?m)^{element} (\S+)f$", body) for element in elements]
        if not units or not all(found):
            raise MeasureError(f"{path}: {name} has no units or no {what}")
        values.append([float(match.group(1)) / units * 1e-15 for match in found])
    if not values:
        raise MeasureError(f"{path}: no unit array found")
    if any(abs(v / first - 1) > 1e-3 for row in values for v, first in zip(row, values[0])):
        raise MeasureError(f"{path}: the arrays carry different {what}s per unit")
    return values[0]


def plate_loads(path):
    """Per-unit top and bottom plate loads of the unit arrays."""
    top, bottom = per_unit(path, ("Ctop top vss", "Cbottom bottom vss"), "plate load")
    return top, bottom


def plate_fringe(path):
    """Per-unit plate-to-plate fringe of the unit arrays."""
    return per_unit(path, ("Cfringe top bottom",), "fringe")[0]


def deck_counts(counts, code=CODE):
    """Unit counts for the decks, CE at the given code."""
    values = {f"n_{label}": counts[name] for name, label in CAPACITORS.items() if name != "CE"}
    values["n_ce"] = counts["CE_fixed"] + code
    return values


# ---- decks ---------------------------------------------------------------------------

def with_rusage(text, template):
    """A deck that reports its analysis time, rusage added where it lacks one."""
    if re.search(r"(?m)^rusage\b", text):
        return text
    text, count = re.subn(r"(?m)^\.endc\b", "rusage\n.endc", text)
    if count != 1:
        raise MeasureError(f"{template}: no single .endc to add rusage before")
    return text


def run_block(name, template, parameters=None, stop=None):
    """One deck in its own folder under SIGNOFF_DIR; returns folder, log and analysis time."""
    folder, log_text = bench.run_deck(name, template, parameters or {}, stop,
                                      edit=lambda text: with_rusage(text, template))
    return folder, log_text, analysis_seconds(log_text, name)


def ring_cycles():
    """Ring-down length: the trim bench's, or another by hand while developing."""
    text = os.environ.get(CYCLES_VARIABLE, str(bench.TRIM_SAMPLES))
    try:
        cycles = int(text)
    except ValueError:
        raise MeasureError(f"{CYCLES_VARIABLE} is not a whole number: {text!r}") from None
    if not 1 <= cycles <= bench.RING_SAMPLES:
        raise MeasureError(f"{CYCLES_VARIABLE} must lie between 1 and {bench.RING_SAMPLES}")
    return cycles


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


# ---- bench ---------------------------------------------------------------------------

def write_parameters(parameters, folder):
    """The corner's model parameters as JSON, from which the datasheet's curves are drawn."""
    path = os.path.join(folder, PARAMETERS_FILE)
    with open(path, "w") as handle:
        json.dump(dataclasses.asdict(parameters), handle, indent=1)
    return path


def model_bench():
    from tresq import model

    cycles = ring_cycles()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    arrays = os.path.join(bench.ROOT, "spice", "arrays.spice")
    counts = model.unit_counts(netlist, arrays, bench.NETLIST_DIR)
    top_load, bottom_load = plate_loads(arrays)
    fringe = plate_fringe(arrays)
    loads = {"top_load": f"{top_load * 1e15:.4g}f", "bottom_load": f"{bottom_load * 1e15:.4g}f",
             "fringe": f"{fringe * 1e15:.4g}f"}
    if "trim_units" not in counts:
        raise MeasureError("the netlists give no CE trim units")
    counts_ce = dict(counts, CE=counts["CE_fixed"] + CODE)
    cpu = {}

    # block decks, one after another
    _, text, cpu["clkgen"] = run_block("clkgen", "clkgen.sp")
    period, edges = clock_edges(text)
    read_at = read_instants(text, period)

    _, text, cpu["sw_ron"] = run_block("sw_ron", "sw_ron.sp")
    ron = on_resistance(text)

    folder, text, cpu["amp_curve"] = run_block("amp_curve", "amp_curve.sp")
    curve = dc_curve(os.path.join(folder, "amp_curve.txt"), text)

    folder, text, cpu["amp_ac"] = run_block("amp_ac", "amp_ac.sp", dict(deck_counts(counts), **loads))
    fits, input_cap = ac_figures(folder, text, curve["gain"])

    folder, text, cpu["ktc"] = run_block("ktc", "ktc.sp", dict(deck_counts(counts), **loads))
    unit, variances, ratios = sampled_noise(folder, text, counts_ce, temperature, fringe)

    # model
    amplifiers = []
    for amplifier in ("nagaraj", "ki"):
        phases = phase_fits(fits, amplifier)
        amplifiers.append(model.AmplifierParameters(
            gain=curve["gain"], gbw_hz=tuple(p["gbw"] for p in phases),
            pole2_hz=tuple(p["pole2"] for p in phases), offset=curve["offset"],
            input_cap=input_cap, curve_out=curve["curve_out"], curve_in=curve["curve_in"]))
    parameters = model.Parameters(
        unit=unit, units={name: counts[name] for name in UNIT_NAMES}, amplifiers=tuple(amplifiers),
        clock=model.ClockParameters(period=period, edges=edges), ron=ron, plate_load=top_load,
        bottom_load=bottom_load - top_load, code=CODE, corner=corner,
        trim_units=counts["trim_units"], read_at=read_at)
    write_parameters(parameters, os.environ["SIGNOFF_DIR"])
    built = model.Model(parameters)
    model_fp, model_q = built.pole()
    distortion = built.thd(amplitude_vpp=0.4, frequency=model_fp)
    # Each sampling opens its summing-node plate (swb) first, so swb's variance
    # stands for the whole capacitor.
    noise = built.noise({name: variances[("swb", name)] for name in CAPACITORS})

    # block figures
    for name, (rise, fall) in edges.items():
        show(f"{name}_rise_ns", rise * 1e9, 3)
        show(f"{name}_fall_ns", fall * 1e9, 3)
    show("ron_sw_ohm", ron["sw"], 2)
    show("ron_swb_ohm", ron["swb"], 2)
    show("amp_gain", curve["gain"], 3)
    show("amp_offset_mv", curve["offset"] * 1e3, 3)
    show("amp_gain_low_swing", swing_gain(curve["curve_out"], curve["curve_in"], -1), 2)
    show("amp_gain_high_swing", swing_gain(curve["curve_out"], curve["curve_in"], 1), 2)
    show("input_cap_ff", input_cap * 1e15, 1)
    for name, (amplifier, phase) in CONFIGURATIONS.items():
        show(f"gbw_{amplifier}_p{phase}_mhz", fits[name]["gbw"] / 1e6, 2)
        show(f"pole2_{amplifier}_p{phase}_mhz", fits[name]["pole2"] / 1e6, 2)
        show(f"unity_{amplifier}_p{phase}_mhz", fits[name]["unity"] / 1e6, 2)
    show("unit_ff", unit * 1e15, 3)
    for (kind, capacitor), ratio in ratios.items():
        show(f"ktc_ratio_{kind}_{capacitor}", ratio, 3)

    # model figures
    show("model_fp_khz", model_fp / 1e3)
    show("model_q", model_q)
    show("thd_v1_dbc", distortion["v1_dbc"], 2)
    show("thd_v2_dbc", distortion["v2_dbc"], 2)
    show("thd_dbc", distortion["worst_dbc"], 2)
    show("noise_v2_uv_estimate", noise["total"] * 1e6, 2)
    sys.stdout.flush()

    # transistor ring-down at code 16, V2 on the bus
    folder, text, cpu["ringdown"] = run_block("ringdown", "ringdown.sp",
                                              {"code": CODE, "select": 1, "samples": cycles})
    result, _, _ = bench.analyse_ringdown(folder, text, "v2", count=cycles)
    show("transistor_fp_khz", result.fp / 1e3)
    show("transistor_q", result.q)
    show("fp_error_pct", 100 * abs(model_fp / result.fp - 1))

    for deck, seconds in cpu.items():
        show(f"cpu_{deck}_s", seconds, 2)
    show("cpu_total_s", sum(cpu.values()), 2)


def main():
    try:
        model_bench()
    except (bench.BenchError, ValueError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
