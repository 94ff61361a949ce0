# -----------------------------------------------------------------------------
# model.py : time-domain model of the biquad as built
# -----------------------------------------------------------------------------
"""The TRESQ biquad as a piecewise-linear circuit, one clock period at a time.

Between two clock edges every switch is a fixed resistor or open, so the
nodal equations C dv/dt = -G v + ... are linear and time-invariant.  Each
amplifier is a two-pole voltage source, A(s) = A0 / ((1 + s/w1)(1 + s/w2)),
driven by inn - inp.  The state holds every free net, both amplifier poles,
a constant 1 (offsets), the held input sample and the held departure of each
amplifier from its linear DC gain.  Each interval is one exact matrix
exponential, and one period is their product, the period map.

Voltages are referred to their own DC level (vcm on the signal side, vcmi on
the summing side), as in tresq.biquad.  The pole, the response, the ring-down,
the trim curve and the noise come from the period map.  THD comes from a
time-stepped run of the same intervals with the amplifier's DC curve applied.
"""

from dataclasses import dataclass, field, replace
import functools
import math
import os
import re
import sys

import numpy as np

from tresq import bench, biquad, synthesis
from tresq.charge import peak_magnitude, pole_frequency, pole_q, resonant_pole


# ---- parameters ----------------------------------------------------------------

CLOCKS = ("p1", "p1d", "p2", "p2d")
SWITCH_KINDS = ("sw", "swb")
GOC_UNITS = ("CA", "CB", "CC", "CD", "CJ", "CE_fixed", "Cs1", "Ch1", "Cs2", "Ch2")
CONVENTIONAL_UNITS = ("CA", "CB", "CC", "CD", "CJ", "CE_fixed")

UNIT_SIDE = 5.83                     # um, drawn W = L of one MiM unit
MISMATCH = 0.0047                    # relative sigma times sqrt(area in um2), per unit
WIRE_LOAD = 1.0e-15                  # F per unit on each plate
BOTTOM_LOAD = 0.055e-15 * (synthesis.UNIT_SIDE + synthesis.UNIT_EDGE) ** 2   # F per unit, M3 plate
# Every free net carries NODE_FLOOR to ground, so that the capacitance matrix
# can be inverted with the loads set to zero. It moves the pole by under 1e-6.
NODE_FLOOR = 1e-16                   # F
VCM = 0.45                           # V, bench vcm


@dataclass(frozen=True)
class AmplifierParameters:
    gain: float                      # DC gain at vcm (V/V), math.inf allowed
    gbw_hz: tuple                    # (phase 1, phase 2) with that phase's load
    pole2_hz: tuple                  # (phase 1, phase 2) with that phase's load
    offset: float = 0.0              # V, inn - inp at balance
    input_cap: float = 0.0           # F at inn
    curve_out: tuple = ()            # V about vcm, ascending
    curve_in: tuple = ()             # inn - inp (V), offset removed


@dataclass(frozen=True)
class ClockParameters:
    period: float = 100e-9
    # clkgen at tt ("Switches, clock generator and switched arrays", section 3.3),
    # placed 1.5 ns after clk rises
    edges: dict = field(default_factory=lambda: {
        "p1":  (1.50e-9, 48.20e-9),
        "p1d": (2.57e-9, 49.48e-9),
        "p2":  (51.50e-9, 98.20e-9),
        "p2d": (52.57e-9, 99.48e-9),
    })


@dataclass(frozen=True)
class Parameters:
    unit: float                      # F, one MiM unit at the corner
    units: dict                      # unit counts, GOC_UNITS
    amplifiers: tuple                # (Nagaraj, Ki)
    clock: ClockParameters
    ron: dict                        # ohm, {"sw": .., "swb": ..}
    plate_load: float                # F per unit on each plate (wiring)
    code: int = 16
    mismatch: dict = field(default_factory=dict)
    corner: str = "tt"
    bottom_load: float = BOTTOM_LOAD # F per unit, extra on the bottom (M3) plate
    trim_units: int = 31             # switched CE units, code 0 to trim_units
    topology: str = "goc"            # or "conventional"
    read_at: dict = field(default_factory=lambda: dict(bench.SAMPLE_PHASE))


# ---- netlists as built -----------------------------------------------------------
# Nets: v1, v2 amplifier outputs, n1, n2 amplifier inputs, s1, s2 summing
# nodes, d1, d2 integrating plates, h1, h2 hold plates, and the top (t) and
# bottom (b) plates of CC, CE, CA and CJ. vcm, vcmi and gnd are fixed at 0.

GOC_CAPACITORS = (
    # name   top    bottom
    ("CD",  "d1",  "v1"),
    ("Cs1", "n1",  "s1"),
    ("Ch1", "h1",  "v1"),
    ("CC",  "cct", "ccb"),
    ("CE",  "cet", "ceb"),
    ("CEu", "cet", "vcm"),
    ("CB",  "d2",  "v2"),
    ("Cs2", "n2",  "s2"),
    ("Ch2", "h2",  "v2"),
    ("CA",  "cat", "cab"),
    ("CJ",  "cjt", "cjb"),
)

GOC_SWITCHES = (
    # net    net     clock  kind
    ("s1",  "vcmi", "p1",  "swb"),
    ("d1",  "s1",   "p2",  "swb"),
    ("h1",  "n1",   "p1",  "swb"),
    ("h1",  "vcmi", "p2",  "swb"),
    ("cct", "s1",   "p2",  "swb"),
    ("cct", "vcmi", "p1",  "swb"),
    ("ccb", "v2",   "p2d", "sw"),
    ("ccb", "vcm",  "p1d", "sw"),
    ("cet", "s1",   "p2",  "swb"),
    ("ceb", "v2",   "p2d", "sw"),
    ("s2",  "vcmi", "p2",  "swb"),
    ("d2",  "s2",   "p1",  "swb"),
    ("h2",  "n2",   "p2",  "swb"),
    ("h2",  "vcmi", "p1",  "swb"),
    ("cat", "vcmi", "p2",  "swb"),
    ("cat", "s2",   "p1",  "swb"),
    ("cab", "v1",   "p2d", "sw"),
    ("cab", "vcm",  "p1d", "sw"),
    ("cjt", "vcmi", "p2",  "swb"),
    ("cjt", "s2",   "p1",  "swb"),
    ("cjb", "vin",  "p2d", "sw"),
    ("cjb", "vcm",  "p1d", "sw"),
)

CONVENTIONAL_CAPACITORS = (
    ("CD",  "n1",  "v1"),
    ("CC",  "cct", "ccb"),
    ("CE",  "cet", "ceb"),
    ("CEu", "cet", "vcm"),
    ("CB",  "n2",  "v2"),
    ("CA",  "cat", "cab"),
    ("CJ",  "cjt", "cjb"),
)

CONVENTIONAL_SWITCHES = (
    ("cct", "vcmi", "p1",  "swb"),
    ("cct", "n1",   "p2",  "swb"),
    ("ccb", "vcm",  "p1d", "sw"),
    ("ccb", "v2",   "p2d", "sw"),
    ("cet", "n1",   "p2",  "swb"),
    ("ceb", "v2",   "p2d", "sw"),
    ("cat", "n2",   "p1",  "swb"),
    ("cat", "vcmi", "p2",  "swb"),
    ("cab", "vcm",  "p1d", "sw"),
    ("cab", "v1",   "p2d", "sw"),
    ("cjt", "n2",   "p1",  "swb"),
    ("cjt", "vcmi", "p2",  "swb"),
    ("cjb", "vcm",  "p1d", "sw"),
    ("cjb", "vin",  "p2d", "sw"),
)

AMPLIFIER_NETS = (("v1", "n1"), ("v2", "n2"))      # (out, inn), inp on vcmi
FIXED_NETS = ("vcm", "vcmi", "gnd")

# Sampled kT/C noise: the net that floats with the noise charge, and the
# clock whose falling edge samples it.
NOISE_EVENTS = {
    "CA":  ("cat", "p2"),
    "CJ":  ("cjt", "p2"),
    "CC":  ("cct", "p1"),
    "CE":  ("cet", "p2"),
    "CD":  ("d1",  "p2"),
    "Cs1": ("s1",  "p1"),
    "Ch1": ("h1",  "p2"),
    "CB":  ("d2",  "p1"),
    "Cs2": ("s2",  "p2"),
    "Ch2": ("h2",  "p1"),
}
CONVENTIONAL_NOISE = ("CA", "CJ", "CC", "CE")

NETLISTS = {
    "goc":          (GOC_CAPACITORS, GOC_SWITCHES, GOC_UNITS),
    "conventional": (CONVENTIONAL_CAPACITORS, CONVENTIONAL_SWITCHES, CONVENTIONAL_UNITS),
}


class ModelError(ValueError):
    """Parameters or a netlist that the model cannot take."""


# ---- input checks ----------------------------------------------------------------

def _positive(value, label, allow_zero=False, allow_inf=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{label} is not a number: {value!r}") from None
    if math.isnan(number) or (math.isinf(number) and not allow_inf):
        raise ModelError(f"{label} is not finite: {value!r}")
    if number < 0 or (number == 0 and not allow_zero):
        raise ModelError(f"{label} must be {'non-negative' if allow_zero else 'positive'}: {value!r}")
    return number


def check_amplifier(amplifier, label):
    _positive(amplifier.gain, f"{label} gain", allow_inf=True)
    for name in ("gbw_hz", "pole2_hz"):
        values = getattr(amplifier, name)
        if len(values) != 2:
            raise ModelError(f"{label} {name} must give phase 1 and phase 2")
        for phase, value in enumerate(values, start=1):
            _positive(value, f"{label} {name} in phase {phase}")
    _positive(amplifier.input_cap, f"{label} input_cap", allow_zero=True)
    if not math.isfinite(amplifier.offset):
        raise ModelError(f"{label} offset is not finite")

    out, inn = np.asarray(amplifier.curve_out, float), np.asarray(amplifier.curve_in, float)
    if out.size == 0 and inn.size == 0:
        return
    if out.shape != inn.shape or out.ndim != 1 or out.size < 3:
        raise ModelError(f"{label} DC curve needs matching curve_out and curve_in, 3 points or more")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(inn))):
        raise ModelError(f"{label} DC curve holds a value that is not finite")
    if np.any(np.diff(out) <= 0):
        raise ModelError(f"{label} curve_out must be ascending")
    # inn above inp pulls the output down, so a rising curve is a swapped sign
    if np.any(np.diff(inn) >= 0):
        raise ModelError(f"{label} curve_in must fall as the output rises (inverting input)")
    if not out[0] < 0 < out[-1]:
        raise ModelError(f"{label} DC curve must span vcm")


def check_clock(clock, read_at):
    period = _positive(clock.period, "clock period")
    if set(clock.edges) != set(CLOCKS):
        raise ModelError(f"clock edges must name exactly {list(CLOCKS)}, got {sorted(clock.edges)}")
    for name in CLOCKS:
        edge = clock.edges[name]
        if len(edge) != 2:
            raise ModelError(f"clock {name} needs (rise, fall)")
        rise, fall = float(edge[0]), float(edge[1])
        if not 0 <= rise < fall <= period:
            raise ModelError(f"clock {name}: rise {rise} and fall {fall} out of order in the period")
    edges = {name: tuple(map(float, clock.edges[name])) for name in CLOCKS}
    for early, late in (("p1", "p1d"), ("p2", "p2d")):
        if edges[late][0] < edges[early][0] or edges[late][1] < edges[early][1]:
            raise ModelError(f"{late} must rise and fall no earlier than {early}")
    if edges["p2"][0] < edges["p1d"][1]:
        raise ModelError("phase 2 rises before phase 1 has fallen (overlap)")
    if set(read_at) != {"v1", "v2"}:
        raise ModelError("read_at must name v1 and v2")
    for net, instant in read_at.items():
        if not 0 < instant < period:
            raise ModelError(f"read instant of {net} lies outside the period")


def check(parameters):
    if parameters.topology not in NETLISTS:
        raise ModelError(f"unknown topology {parameters.topology!r}")
    _, _, required = NETLISTS[parameters.topology]
    _positive(parameters.unit, "unit capacitance")
    missing = [name for name in required if name not in parameters.units]
    if missing:
        raise ModelError(f"unit counts missing for {missing}")
    for name in required:
        _positive(parameters.units[name], f"units of {name}")
    _positive(parameters.plate_load, "plate_load", allow_zero=True)
    _positive(parameters.bottom_load, "bottom_load", allow_zero=True)

    if int(parameters.trim_units) != parameters.trim_units or parameters.trim_units < 0:
        raise ModelError(f"trim_units must be a whole number: {parameters.trim_units!r}")
    if int(parameters.code) != parameters.code or not 0 <= parameters.code <= parameters.trim_units:
        raise ModelError(f"code {parameters.code!r} outside 0 to {parameters.trim_units}")

    known = (set(required) - {"CE_fixed"}) | {"CE"}
    for name, error in parameters.mismatch.items():
        if name not in known:
            raise ModelError(f"mismatch names an unknown capacitor {name!r}")
        if not -0.5 < error < 0.5:
            raise ModelError(f"mismatch of {name} is not a small relative error: {error!r}")

    if len(parameters.amplifiers) != 2:
        raise ModelError("two amplifiers are needed (Nagaraj, Ki)")
    for label, amplifier in zip(("Nagaraj amplifier", "Ki amplifier"), parameters.amplifiers):
        check_amplifier(amplifier, label)
    if set(parameters.ron) != set(SWITCH_KINDS):
        raise ModelError(f"ron must name exactly {list(SWITCH_KINDS)}")
    for kind in SWITCH_KINDS:
        _positive(parameters.ron[kind], f"on-resistance of {kind}")
    check_clock(parameters.clock, parameters.read_at)


# ---- matrix exponential ------------------------------------------------------------
# Pade 13 with scaling and squaring, as in Higham, "The scaling and squaring
# method for the matrix exponential revisited" (2005).

PADE13 = (64764752532480000.0, 32382376266240000.0, 7771770303897600.0,
          1187353796428800.0, 129060195264000.0, 10559470521600.0, 670442572800.0,
          33522128640.0, 1323241920.0, 40840800.0, 960960.0, 16380.0, 182.0, 1.0)
THETA13 = 5.371920351148152


def expm(matrix):
    a = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(a, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / THETA13)))) if norm > 0 else 0
    a = a / 2.0 ** squarings

    b = PADE13
    identity = np.eye(len(a))
    a2 = a @ a
    a4 = a2 @ a2
    a6 = a4 @ a2
    u = a @ (a6 @ (b[13] * a6 + b[11] * a4 + b[9] * a2)
             + b[7] * a6 + b[5] * a4 + b[3] * a2 + b[1] * identity)
    v = (a6 @ (b[12] * a6 + b[10] * a4 + b[8] * a2)
         + b[6] * a6 + b[4] * a4 + b[2] * a2 + b[0] * identity)
    result = np.linalg.solve(v - u, v + u)
    for _ in range(squarings):
        result = result @ result
    return result


# ---- amplifier DC curve ----------------------------------------------------------------

def departure(amplifier):
    """Extra input the amplifier needs at an output, beyond out / gain.

    Outside the swept range the end segments are extended.
    """
    if len(amplifier.curve_out) == 0:
        return None
    out = np.asarray(amplifier.curve_out, float)
    inn = np.asarray(amplifier.curve_in, float)
    inn = inn - np.interp(0.0, out, inn)
    excess = inn + out / amplifier.gain
    low = (excess[1] - excess[0]) / (out[1] - out[0])
    high = (excess[-1] - excess[-2]) / (out[-1] - out[-2])

    def at(level):
        if level < out[0]:
            return excess[0] + low * (level - out[0])
        if level > out[-1]:
            return excess[-1] + high * (level - out[-1])
        return float(np.interp(level, out, excess))

    return at


# ---- model ----------------------------------------------------------------------------

class Model:
    def __init__(self, parameters):
        check(parameters)
        self.parameters = parameters
        self.period = float(parameters.clock.period)
        self.fs = 1.0 / self.period
        capacitors, switches, _ = NETLISTS[parameters.topology]
        self.capacitors = [(name, top, bottom, self.capacitance(name)) for name, top, bottom in capacitors]
        self.switches = switches

        # nets and state
        driven = {out for out, _ in AMPLIFIER_NETS} | {"vin"} | set(FIXED_NETS)
        nets = []
        for _, top, bottom, _ in self.capacitors:
            nets += [top, bottom]
        for a, b, _, _ in switches:
            nets += [a, b]
        self.free = sorted(set(nets) - driven)
        self.index = {net: k for k, net in enumerate(self.free)}
        count = len(self.free)
        self.amp_index = [(count + 2 * j, count + 2 * j + 1) for j in range(2)]
        self.one = count + 4
        self.input = count + 5
        self.held = (count + 6, count + 7)
        self.size = count + 8
        self.dynamic = count + 4

        self.intervals = self.split_period()
        self.maps = [expm(self.derivative(state) * (stop - start))
                     for start, stop, state in self.intervals]
        self.transition = self.product(0, len(self.maps))
        self.read_rows = {net: self.net_row(net) @ self.product(0, self.boundary(instant))
                          for net, instant in parameters.read_at.items()}

    # ---- capacitors
    def capacitance(self, name):
        p = self.parameters
        return self.units_of(name) * p.unit * (1.0 + p.mismatch.get(name, 0.0))

    def units_of(self, name):
        p = self.parameters
        if name == "CE":
            return p.units["CE_fixed"] + p.code
        if name == "CEu":
            return p.trim_units - p.code
        return p.units[name]

    # ---- clock intervals
    def split_period(self):
        edges = self.parameters.clock.edges
        times = {0.0, self.period}
        for rise, fall in edges.values():
            times |= {float(rise), float(fall)}
        times |= {float(t) for t in self.parameters.read_at.values()}
        times = sorted(times)

        intervals, phases = [], []
        for start, stop in zip(times[:-1], times[1:]):
            if stop - start < 1e-15:
                continue
            middle = 0.5 * (start + stop)
            high = {name for name, (rise, fall) in edges.items() if rise < middle < fall}
            phase = 0 if high & {"p1", "p1d"} else 1 if high & {"p2", "p2d"} else None
            intervals.append((start, stop, high))
            phases.append(phase)

        # a gap takes the amplifier figures of the phase that ended before it
        last = next(p for p in reversed(phases) if p is not None)
        result = []
        for (start, stop, high), phase in zip(intervals, phases):
            last = phase if phase is not None else last
            result.append((start, stop, (high, last)))
        return result

    def boundary(self, instant):
        for k, (start, _, _) in enumerate(self.intervals):
            if abs(start - instant) < 1e-15:
                return k
        raise ModelError(f"no interval starts at {instant}")

    def product(self, first, last):
        result = np.eye(self.size)
        for k in range(first, last):
            result = self.maps[k] @ result
        return result

    def net_row(self, net):
        """State row giving the voltage of a net."""
        row = np.zeros(self.size)
        if net in self.index:
            row[self.index[net]] = 1.0
        elif net == "v1":
            row[self.amp_index[0][1]] = 1.0
        elif net == "v2":
            row[self.amp_index[1][1]] = 1.0
        elif net == "vin":
            row[self.input] = 1.0
        elif net not in FIXED_NETS:
            raise ModelError(f"unknown net {net}")
        return row

    # ---- nodal equations of one interval
    def derivative(self, state):
        p = self.parameters
        high, phase = state
        count = len(self.free)
        derivative = np.zeros((self.size, self.size))

        # Each output is an ideal source behind the two poles, so the load on
        # v1 and v2 counts only through the GBW and pole2 given for the phase.
        for j, ((out, inn), amplifier) in enumerate(zip(AMPLIFIER_NETS, p.amplifiers)):
            first, second = self.amp_index[j]
            unity = 2 * math.pi * amplifier.gbw_hz[phase]
            corner = 0.0 if math.isinf(amplifier.gain) else unity / amplifier.gain
            derivative[first, first] = -corner
            derivative[first] -= unity * self.net_row(inn)
            derivative[first, self.one] += unity * amplifier.offset
            derivative[first, self.held[j]] += unity
            pole = 2 * math.pi * amplifier.pole2_hz[phase]
            derivative[second, first] = pole
            derivative[second, second] = -pole

        # capacitance and conductance, rows of free nets against state rows
        capacitance = np.zeros((count, count))
        coupling = np.zeros((count, self.size))
        conductance = np.zeros((count, self.size))

        def stamp(matrix, coupled, a, b, value):
            for net, other in ((a, b), (b, a)):
                if net not in self.index:
                    continue
                r = self.index[net]
                matrix[r, r] += value
                if other in self.index:
                    matrix[r, self.index[other]] -= value
                else:
                    coupled[r] -= value * self.net_row(other)

        for name, top, bottom, value in self.capacitors:
            if value <= 0:
                continue
            stamp(capacitance, coupling, top, bottom, value)
            units = self.units_of(name)
            for net, load in ((top, p.plate_load), (bottom, p.plate_load + p.bottom_load)):
                if net in self.index:
                    capacitance[self.index[net], self.index[net]] += units * load
        for j, (_, inn) in enumerate(AMPLIFIER_NETS):
            capacitance[self.index[inn], self.index[inn]] += p.amplifiers[j].input_cap
        capacitance += NODE_FLOOR * np.eye(count)

        closed = np.zeros((count, count))
        for a, b, clock, kind in self.switches:
            if clock in high:
                stamp(closed, conductance, a, b, 1.0 / p.ron[kind])
        conductance[:, :count] += closed

        # C_FF dv_F/dt + C_FD dv_D/dt + G v = 0, with dv_D/dt from the amplifier rows
        derivative[:count] = np.linalg.solve(capacitance, -conductance - coupling @ derivative)
        return derivative

    # ---- period map figures
    def split(self):
        z = self.dynamic
        return (self.transition[:z, :z], self.transition[:z, self.one],
                self.transition[:z, self.input])

    def resonant(self):
        transition, _, _ = self.split()
        return resonant_pole(np.linalg.eigvals(transition))

    def pole(self):
        pole = self.resonant()
        return pole_frequency(pole, self.fs), pole_q(pole)

    def response(self, frequencies_hz, net="v2"):
        transition, _, drive = self.split()
        row = self.read_rows[net]
        c, d = row[:self.dynamic], row[self.input]
        omegas = 2 * math.pi * np.atleast_1d(np.asarray(frequencies_hz, float)) / self.fs
        identity = np.eye(self.dynamic)
        return np.array([c @ np.linalg.solve(np.exp(1j * w) * identity - transition, drive) + d
                         for w in omegas])

    def peak(self, net="v2"):
        """Peak |V2 / vin| and its frequency."""
        pole = self.resonant()
        gain, omega = peak_magnitude(lambda w: self.response(np.atleast_1d(w) * self.fs / (2 * math.pi), net),
                                     np.angle(pole), 0.2 * np.angle(pole))
        return gain, omega * self.fs / (2 * math.pi)

    def figures(self):
        fp, q = self.pole()
        gain, _ = self.peak()
        return fp, q, gain

    def balance(self):
        transition, constant, _ = self.split()
        return np.linalg.solve(np.eye(self.dynamic) - transition, constant)

    def state(self, dynamic, sample):
        x = np.zeros(self.size)
        x[:self.dynamic] = dynamic
        x[self.one] = 1.0
        x[self.input] = sample
        return x

    def ringdown(self, cycles=bench.RING_SAMPLES, start=-VCM):
        """V1 and V2 after one period with `start` on vin, from balance.

        `start` = -vcm is the inject packet (CJ samples vss once). The record
        begins one period after the packet, each output at its read instant.
        """
        if int(cycles) != cycles or cycles < 1:
            raise ModelError(f"cycles must be a positive whole number: {cycles!r}")
        x = self.state(self.balance(), start)
        outputs = {"v1": [], "v2": []}
        x = self.transition @ x
        x[self.input] = 0.0
        for _ in range(int(cycles)):
            for net in outputs:
                outputs[net].append(self.read_rows[net] @ x)
            x = self.transition @ x
        return np.array(outputs["v1"]), np.array(outputs["v2"])

    def trim_curve(self):
        rows = []
        for code in range(self.parameters.trim_units + 1):
            fp, q = Model(replace(self.parameters, code=code)).pole()
            rows.append((code, fp, q))
        return rows

    # ---- noise
    def noise(self, variances):
        """rms of the V2 samples from each sampled kT/C source, over the Nyquist band.

        `variances` gives each source's sampled voltage variance (V^2) across
        its capacitor. The charge is placed on the floating net at the falling edge
        that samples it, white from period to period.
        """
        names = NOISE_EVENTS if self.parameters.topology == "goc" else CONVENTIONAL_NOISE
        if not variances:
            raise ModelError("no noise source given")
        transition, _, _ = self.split()
        read = self.parameters.read_at["v2"]
        read_row = self.read_rows["v2"][:self.dynamic]
        result = {}
        for name, variance in variances.items():
            if name not in names:
                raise ModelError(f"unknown noise source {name!r}")
            variance = _positive(variance, f"noise variance of {name}", allow_zero=True)
            net, clock = NOISE_EVENTS[name]
            instant = float(self.parameters.clock.edges[clock][1])
            at = self.boundary(instant) if instant < self.period else len(self.intervals)
            kick = np.zeros(self.size)
            kick[self.index[net]] = 1.0

            energy = 0.0
            if instant < read:
                energy += (self.net_row("v2") @ self.product(at, self.boundary(read)) @ kick) ** 2
            z = (self.product(at, len(self.maps)) @ kick)[:self.dynamic]
            for _ in range(20000):
                value = read_row @ z
                energy += value * value
                z = transition @ z
                if np.max(np.abs(z)) < 1e-12:
                    break
            result[name] = math.sqrt(variance * energy)
        result["total"] = math.sqrt(sum(value * value for value in result.values()))
        return result

    # ---- time-stepped run with the DC curves
    def stepped_maps(self, max_step):
        steps = []
        for (start, stop, state) in self.intervals:
            count = max(1, int(math.ceil((stop - start) / max_step - 1e-9)))
            step = expm(self.derivative(state) * (stop - start) / count)
            steps.append((step, count))
        return steps

    def thd(self, amplitude_vpp=0.4, frequency=None, periods=320, settle=160, max_step=1e-9):
        """THD (dBc, harmonics 2 to 5) of V1 and V2 for a tone on vin.

        The tone is held once a period and the record is coherent: the
        frequency is moved to the nearest whole number of cycles in `periods`.
        The run starts from the linear periodic steady state, so `settle`
        only has to let the distortion products settle.
        """
        _positive(amplitude_vpp, "tone amplitude")
        if int(periods) != periods or periods < 20 or int(settle) != settle or settle < 0:
            raise ModelError("periods (20 or more) and settle must be whole numbers")
        frequency = self.fs / 20 if frequency is None else _positive(frequency, "tone frequency")
        cycles = int(round(frequency * periods / self.fs))
        if cycles < 1 or 5 * cycles >= periods / 2:
            raise ModelError(f"{frequency} Hz gives no clean record of harmonics 2 to 5 in {periods} periods")
        samples = 0.5 * amplitude_vpp * np.sin(2 * math.pi * cycles * np.arange(periods) / periods)

        # linear periodic steady state
        transition, constant, drive = self.split()
        response = np.zeros(self.dynamic)
        power = np.eye(self.dynamic)
        for u in samples:
            response = transition @ response + constant + drive * u
            power = transition @ power
        start = np.linalg.solve(np.eye(self.dynamic) - power, response)

        curves = [departure(amplifier) for amplifier in self.parameters.amplifiers]
        steps = self.stepped_maps(max_step)
        reads = {self.boundary(t): net for net, t in self.parameters.read_at.items()}
        outputs = {"v1": [], "v2": []}
        x = self.state(start, samples[0])
        for n in range(settle + periods):
            x[self.input] = samples[n % periods]
            for k, (step, count) in enumerate(steps):
                if k in reads and n >= settle:
                    outputs[reads[k]].append(self.net_row(reads[k]) @ x)
                for _ in range(count):
                    for j, curve in enumerate(curves):
                        if curve is not None:
                            x[self.held[j]] = curve(x[self.amp_index[j][1]])
                    x = step @ x

        result = {"frequency": cycles * self.fs / periods}
        for net, values in outputs.items():
            spectrum = np.abs(np.fft.rfft(np.asarray(values) - np.mean(values)))
            harmonics = [spectrum[h * cycles] for h in range(2, 6)]
            result[f"{net}_dbc"] = 10 * math.log10(max(sum(h * h for h in harmonics), 1e-300)
                                                    / spectrum[cycles] ** 2)
        result["worst_dbc"] = max(result["v1_dbc"], result["v2_dbc"])
        return result


# ---- parameter sets -----------------------------------------------------------------

@functools.lru_cache(maxsize=1)
def built_counts():
    return synthesis.unit_counts(synthesis.built(), code=synthesis.CODE_MID)


def nominal():
    """Typical parameters: the built unit counts and first-cut amplifier figures."""
    counts = built_counts()
    units = {name: counts[name] for name in ("CA", "CB", "CC", "CD", "CJ", "Cs1", "Ch1", "Cs2", "Ch2")}
    units["CE_fixed"] = counts["CE"] - synthesis.CODE_MID
    # pole2 puts the phase margin near 63 degrees at a feedback factor of
    # 0.62; input_cap is two thirds of the input pair's gate area, halved.
    amplifier = AmplifierParameters(gain=100.0, gbw_hz=(40e6, 40e6), pole2_hz=(44e6, 44e6),
                                    input_cap=0.35e-12)
    return Parameters(unit=synthesis.UNIT * 1e-12, units=units, amplifiers=(amplifier, amplifier),
                      clock=ClockParameters(), ron={"sw": 22.0, "swb": 131.0},
                      plate_load=WIRE_LOAD, code=synthesis.CODE_MID)


def ideal(parameters, gain=None, topology=None):
    """The same capacitors with settled amplifiers, ideal switches and no loads."""
    amplifiers = tuple(AmplifierParameters(gain=a.gain if gain is None else gain,
                                           gbw_hz=(1e11, 1e11), pole2_hz=(1e13, 1e13))
                       for a in parameters.amplifiers)
    return replace(parameters, amplifiers=amplifiers, ron={"sw": 1.0, "swb": 1.0},
                   plate_load=0.0, bottom_load=0.0,
                   topology=parameters.topology if topology is None else topology)


def from_picofarads(caps, topology="goc", gain=100.0):
    """A published or synthesised set in pF, one unit = 1 pF, no trim array."""
    units = {name: caps[name] for name in ("CA", "CB", "CC", "CD", "CJ")}
    units["CE_fixed"] = caps["CE"]
    if topology == "goc":
        units.update({name: caps[name] for name in ("Cs1", "Ch1", "Cs2", "Ch2")})
    amplifier = AmplifierParameters(gain=gain, gbw_hz=(1e11, 1e11), pole2_hz=(1e13, 1e13))
    return Parameters(unit=1e-12, units=units, amplifiers=(amplifier, amplifier),
                      clock=ClockParameters(), ron={"sw": 1.0, "swb": 1.0}, plate_load=0.0,
                      bottom_load=0.0, code=0, trim_units=0, topology=topology)


def with_gain(parameters, gain):
    amplifiers = tuple(replace(a, gain=gain) for a in parameters.amplifiers)
    return replace(parameters, amplifiers=amplifiers)


def draw_mismatch(parameters, seed):
    """Relative error of every capacitor, each unit drawn on its own."""
    rng = np.random.default_rng(seed)
    sigma = MISMATCH / UNIT_SIDE
    _, _, names = NETLISTS[parameters.topology]
    mismatch = {}
    for name in names:
        label = "CE" if name == "CE_fixed" else name
        count = parameters.units[name] + (parameters.code if name == "CE_fixed" else 0)
        count = max(1, int(round(count)))
        mismatch[label] = float(np.mean(rng.normal(0.0, sigma, count)))
    return replace(parameters, mismatch=mismatch)


def ktc_variances(parameters, temperature=300.0):
    """kT/C of each sampled capacitor, for an estimate without .noise."""
    model = Model(parameters)
    boltzmann = 1.380649e-23
    names = NOISE_EVENTS if parameters.topology == "goc" else CONVENTIONAL_NOISE
    return {name: boltzmann * temperature / model.capacitance(name) for name in names}


# ---- unit counts from netlists ---------------------------------------------------------

# (subcircuit, instance prefix) -> capacitor
UNIT_ARRAYS = {
    ("array_ca", "XU"):   "CA",
    ("array_cc", "XU"):   "CC",
    ("array_cb", "XU"):   "CB",
    ("array_cd", "XU"):   "CD",
    ("array_cs1", "XU"):  "Cs1",
    ("array_ch1", "XU"):  "Ch1",
    ("array_cs2", "XU"):  "Cs2",
    ("array_ch2", "XU"):  "Ch2",
    ("ki_core", "XCA"):   "CA",
    ("ki_core", "XCB"):   "CB",
    ("ki_core", "XCC"):   "CC",
    ("ki_core", "XCH"):   "Ch2",
    ("ki_core", "XCS"):   "Cs2",
    ("ce_trim", "XCfixed_"): "CE_fixed",
    ("inbranch", "XC"):   "CJ",
}
TRIM_PREFIX = re.compile(r"XCbit(\d+)_$")
UNIT_DEVICE = re.compile(r"sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.IGNORECASE)


def _netlist_files(path):
    if os.path.isdir(path):
        files = sorted(os.path.join(path, name) for name in os.listdir(path)
                       if name.endswith(".spice") and not name.endswith(".full.spice"))
        if not files:
            raise ModelError(f"{path}: no netlist in the folder")
        return files
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such netlist")
    return [path]


def _count_file(path):
    counts, bits = {}, {}
    subckt = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise ModelError(f"{path}:{number}: .subckt without a name")
                subckt = words[1]
                continue
            if keyword == ".ends":
                subckt = None
                continue
            device = UNIT_DEVICE.search(line)
            if subckt is None or device is None:
                continue
            stem = re.sub(r"\d+$", "", words[0])
            name = UNIT_ARRAYS.get((subckt, stem))
            bit = TRIM_PREFIX.match(stem) if subckt == "ce_trim" else None
            if name is None and bit is None:
                continue
            size = dict(re.findall(r"(\w+)=(\S+)", device.group(1).lower()))
            if size.get("w") != "5.83" or size.get("l") != "5.83" or size.get("m", "1") != "1":
                raise ModelError(f"{path}:{number}: {words[0]} is not one 5.83 um unit")
            if bit is not None:
                bits[int(bit.group(1))] = bits.get(int(bit.group(1)), 0) + 1
            else:
                counts[name] = counts.get(name, 0) + 1
    if bits:
        for k, count in bits.items():
            if count != 2 ** k:
                raise ModelError(f"{path}: trim bit {k} holds {count} units, not {2 ** k}")
        counts["trim_units"] = sum(bits.values())
    return counts


def unit_counts(netlist_path, *more_paths, complete=True):
    """Units of every array in netlists (files or folders such as build/netlist).

    Two netlists that both type one array must agree. With `complete`, every
    capacitor of the GOC biquad must be found.
    """
    counts = {}
    for path in (netlist_path,) + more_paths:
        for file in _netlist_files(path):
            for name, count in _count_file(file).items():
                if name in counts and counts[name] != count:
                    raise ModelError(f"{file}: {name} has {count} units, elsewhere {counts[name]}")
                counts[name] = count
    if not counts:
        raise ModelError("no unit array found")
    if complete:
        missing = [name for name in GOC_UNITS if name not in counts]
        if missing:
            raise ModelError(f"no units found for {missing}")
    return counts


# ---- published sets ----------------------------------------------------------------------
# "Reducing the errors in the pole frequency, the pole Q and the amplitude at the
# pole frequency of switched-capacitor biquads", section 3 and Tables 1 and 2

PUBLISHED_PREWARP = {"CB": 36.71356, "CD": 36.28792, "CE": 2.29439}
PUBLISHED_CONVENTIONAL = {"fp": -1.202, "q": -25.37, "gain": -25.38}           # %, A = 100
PUBLISHED_TABLE1 = {"CB, CD": (-1.41199, 2.0395, 2.026),
                    "CB', CD'": (-3.4764e-3, 0.63116, 0.62675)}
PUBLISHED_TABLE2 = {92: (-0.1236, 0.1405, 0.1383), 108: (0.1044, -0.125, -0.1252)}


def published_goc(caps):
    """GOC side capacitors of the Q = 16 set: Ch1 = Cs1 = CJ, Cs2 = CJ, Ch2 = CB."""
    return {**caps, "Cs1": caps["CJ"], "Ch1": caps["CJ"], "Cs2": caps["CJ"], "Ch2": caps["CB"]}


def errors(parameters, reference):
    """fp, Q and peak gain of `parameters` against `reference`, in %."""
    actual = Model(parameters).figures()
    return tuple(100 * (a / r - 1) for a, r in zip(actual, reference))


def own_prewarp_q16(gain=100.0):
    """The Q = 16 set prewarped on this netlist: CB and CD scaled, CE corrected."""
    standard = biquad.STANDARD_Q16
    target = Model(from_picofarads(standard, "conventional", math.inf))
    fp, q = target.pole()
    return synthesis.own_prewarp(published_goc(standard), gain, fp=fp, q=q)


# ---- report --------------------------------------------------------------------------------

def main():
    base = nominal()
    model = Model(base)
    fp, q, gain = model.figures()
    fp_ideal, q_ideal = Model(ideal(base)).pole()
    fp_charge = pole_frequency(resonant_pole(biquad.goc(
        synthesis.rounded_set(synthesis.built()), 100, 100).period().poles()), biquad.FS)

    print(f"Nominal model ({base.corner}, code {base.code})")
    print(f"  {'case':42s} {'fp kHz':>9s} {'Q':>7s} {'gain dB':>8s}")
    print(f"  {'as built, settling and loads':42s} {fp / 1e3:9.3f} {q:7.3f} {20 * math.log10(gain):8.3f}")
    print(f"  {'settled, no loads (A = 100)':42s} {fp_ideal / 1e3:9.3f} {q_ideal:7.3f}")
    print(f"  {'charge solver, rounded set (A = 100)':42s} {fp_charge / 1e3:9.3f}")

    netlist = os.path.join(bench.ROOT, "build", "netlist")
    arrays = os.path.join(bench.ROOT, "spice", "arrays.spice")
    if os.path.isdir(netlist):
        built = unit_counts(netlist, arrays)
        differ = {name: (built[name], base.units[name]) for name in base.units if built[name] != base.units[name]}
        print(f"  unit counts of build/netlist and spice/arrays.spice: "
              f"{'same as nominal' if not differ else differ}, trim units {built.get('trim_units')}")
    else:
        print("  build/netlist not found (make netlist), unit counts not compared")

    print("\nSettling and loads, one figure moved from nominal")
    print(f"  {'case':42s} {'fp kHz':>9s} {'Q':>7s}")
    amp = base.amplifiers[0]

    def amplifiers(**changes):
        return (replace(amp, **changes),) * 2

    for label, changed in (
            ("nominal (GBW 40 MHz, pole2 44 MHz)", base),
            ("GBW 30 MHz, pole2 33 MHz", replace(base, amplifiers=amplifiers(gbw_hz=(30e6,) * 2, pole2_hz=(33e6,) * 2))),
            ("GBW 60 MHz, pole2 66 MHz", replace(base, amplifiers=amplifiers(gbw_hz=(60e6,) * 2, pole2_hz=(66e6,) * 2))),
            ("GBW 40 MHz, no second pole", replace(base, amplifiers=amplifiers(pole2_hz=(1e13,) * 2))),
            ("GBW 20 MHz, no second pole", replace(base, amplifiers=amplifiers(gbw_hz=(20e6,) * 2, pole2_hz=(1e13,) * 2))),
            ("swb 200 ohm", replace(base, ron={"sw": 22.0, "swb": 200.0})),
            ("swb 400 ohm", replace(base, ron={"sw": 22.0, "swb": 400.0})),
            ("no plate loads", replace(base, plate_load=0.0, bottom_load=0.0)),
            ("no amplifier input capacitance", replace(base, amplifiers=amplifiers(input_cap=0.0))),
            ("A = 92", with_gain(base, 92.0)),
            ("A = 108", with_gain(base, 108.0))):
        f, qq = Model(changed).pole()
        print(f"  {label:42s} {f / 1e3:9.3f} {qq:7.3f}")

    print("\nTrim curve")
    print(f"  {'code':>4s} {'fp kHz':>9s} {'Q':>7s}")
    for code, f, qq in model.trim_curve():
        print(f"  {code:4d} {f / 1e3:9.3f} {qq:7.3f}")

    print("\nMismatch, 8 seeds")
    print(f"  {'seed':>4s} {'fp kHz':>9s} {'Q':>7s}")
    for seed in range(8):
        f, qq = Model(draw_mismatch(base, seed)).pole()
        print(f"  {seed:4d} {f / 1e3:9.3f} {qq:7.3f}")

    print("\nConventional biquad, published Q = 16 set, A = 100 (%)")
    standard = biquad.STANDARD_Q16
    reference = Model(from_picofarads(standard, "conventional", math.inf)).figures()
    print(f"  reference fp {reference[0] / 1e3:.3f} kHz, Q {reference[1]:.4f}, "
          f"gain {20 * math.log10(reference[2]):.3f} dB")
    e = errors(from_picofarads(standard, "conventional", 100.0), reference)
    print(f"  {'':10s} {'fp':>10s} {'Q':>10s} {'gain':>10s}")
    print(f"  {'model':10s} {e[0]:10.4f} {e[1]:10.4f} {e[2]:10.4f}")
    p = PUBLISHED_CONVENTIONAL
    print(f"  {'published':10s} {p['fp']:10.4f} {p['q']:10.4f} {p['gain']:10.4f}")

    print("\nGOC biquad, Q = 16 set, A = 100 (%)")
    print(f"  {'set':28s} {'fp':>10s} {'Q':>10s} {'gain':>10s}")
    goc_sets = (
        ("CB, CD", published_goc(standard)),
        ("CB', CD'", published_goc({**standard, "CB": PUBLISHED_PREWARP["CB"],
                                    "CD": PUBLISHED_PREWARP["CD"]})),
        ("CB', CD', CE'", published_goc({**standard, **PUBLISHED_PREWARP})),
        ("own prewarp", own_prewarp_q16()),
    )
    for label, caps in goc_sets:
        e = errors(from_picofarads(caps, "goc", 100.0), reference)
        print(f"  {label:28s} {e[0]:10.4f} {e[1]:10.4f} {e[2]:10.4f}")

    print("\nErrors against amplifier gain (%)")
    print(f"  {'set':34s} {'A':>5s} {'fp':>10s} {'Q':>10s} {'gain':>10s}")
    ideal_q5, prewarped_q5, _ = synthesis.design()
    reference_q5 = Model(from_picofarads(ideal_q5, "conventional", math.inf)).figures()
    for label, caps, topology, ref in (
            ("Q = 16, conventional", standard, "conventional", reference),
            ("Q = 16, GOC, CB' CD' CE'", goc_sets[2][1], "goc", reference),
            ("Q = 16, GOC, own prewarp", goc_sets[3][1], "goc", reference),
            ("Q = 5, conventional", ideal_q5, "conventional", reference_q5),
            ("Q = 5, GOC, own prewarp", prewarped_q5, "goc", reference_q5)):
        for a in (92.0, 100.0, 108.0):
            e = errors(from_picofarads(caps, topology, a), ref)
            print(f"  {label:34s} {a:5.0f} {e[0]:10.4f} {e[1]:10.4f} {e[2]:10.4f}")

    print("\nIntegrator errors at 500 kHz, Q = 16 set, A = 100, charge solver (tresq.biquad)")
    print(f"  {'integrator':10s} {'m':>11s} {'theta rad':>11s} {'sin(wT)/A':>11s}")
    caps = published_goc({**standard, **PUBLISHED_PREWARP})
    for label, build, net, phase in (("Nagaraj", biquad.nagaraj_alone, "v1", 1),
                                     ("Ki", biquad.ki_alone, "v2", 0)):
        m, theta = biquad.integrator_error(build, caps, 100.0, net, phase)
        print(f"  {label:10s} {m:11.3e} {theta:11.3e} {math.sin(2 * math.pi * 500e3 / biquad.FS) / 100:11.3e}")

    print("\nTHD, 0.4 Vpp at fs / 20 (dBc)")
    print(f"  {'amplifier curve':42s} {'V1':>8s} {'V2':>8s} {'worst':>8s}")
    cases = [("linear", base)]
    for drop in (0.02, 0.2):
        cubic = curved(amp, drop)
        cases.append((f"{100 * drop:.0f} % gain drop at 0.2 V (cubic)", replace(base, amplifiers=(cubic, cubic))))
    for label, parameters in cases:
        result = Model(parameters).thd()
        print(f"  {label:42s} {result['v1_dbc']:8.1f} {result['v2_dbc']:8.1f} {result['worst_dbc']:8.1f}")

    print("\nkT/C noise of V2 at 300 K, estimate from kT/C and not from .noise (uV rms)")
    noise = model.noise(ktc_variances(base))
    for name, value in noise.items():
        print(f"  {name:6s} {1e6 * value:8.1f}")


def curved(amplifier, drop, swing=0.2, points=41):
    """The amplifier with an incremental gain falling by `drop` at +-swing (cubic)."""
    out = np.linspace(-0.3, 0.3, points)
    a = amplifier.gain
    # d(in)/d(out) = -(1 + drop (out / swing)^2) / a
    inn = -(out + drop * out ** 3 / (3 * swing ** 2)) / a
    return replace(amplifier, curve_out=tuple(out), curve_in=tuple(inn))


if __name__ == "__main__":
    sys.exit(main())
