# -----------------------------------------------------------------------------
# charge.py : switched-capacitor charge solver, one clock period
# -----------------------------------------------------------------------------
"""Charge conservation on the nets of a switched-capacitor circuit.

A circuit is a set of capacitors, each with two named plates, and a list of
phases.  Every phase maps plates to nets.  A plate that a phase leaves out
floats: its capacitor then keeps its charge and takes no part in that phase.
Fixed nets hold a constant level, the source net carries the input sample, and
an amplifier drives its output net to -A (v(inn) - offset).

Every other net of a phase conserves the charge that its plates brought in
from the previous phase.  The equations are linear in the plate charges and
the input, so each phase is a map q' = F q + g u + h, and one clock period is
the product of those maps.
"""

from dataclasses import dataclass, field
import math

import numpy as np


# ---- circuit elements ---------------------------------------------------------

@dataclass(frozen=True)
class Capacitor:
    name: str
    value: float
    a: str
    b: str

    @property
    def plates(self):
        return f"{self.name}.{self.a}", f"{self.name}.{self.b}"


@dataclass(frozen=True)
class Amplifier:
    out: str
    inn: str
    gain: float = math.inf
    offset: float = 0.0


@dataclass
class PhaseMap:
    """Net voltages and new charges of one phase, linear in (q, u, 1)."""
    nets: list
    voltage_q: np.ndarray
    voltage_u: np.ndarray
    voltage_0: np.ndarray
    charge_q: np.ndarray
    charge_u: np.ndarray
    charge_0: np.ndarray

    def voltage(self, net):
        k = self.nets.index(net)
        return self.voltage_q[k], self.voltage_u[k], self.voltage_0[k]


@dataclass
class Period:
    """One clock period: x[n+1] = transition x[n] + input_vector u[n] + offset."""
    transition: np.ndarray
    input_vector: np.ndarray
    offset: np.ndarray
    phases: list = field(repr=False)

    def observe(self, net, phase):
        """Row (c, d, e) with v(net) at the end of `phase` = c x[n] + d u[n] + e."""
        size = len(self.transition)
        c, d, e = np.eye(size), np.zeros(size), np.zeros(size)
        for k in range(phase):
            step = self.phases[k]
            c, d, e = (step.charge_q @ c,
                       step.charge_q @ d + step.charge_u,
                       step.charge_q @ e + step.charge_0)
        row_q, row_u, row_0 = self.phases[phase].voltage(net)
        return row_q @ c, row_q @ d + row_u, row_q @ e + row_0

    def response(self, net, phase, omega):
        """Complex gain from the input sample sequence to v(net) in `phase`."""
        c, d, _ = self.observe(net, phase)
        size = len(self.transition)
        omega = np.atleast_1d(np.asarray(omega, dtype=float))
        gains = np.empty(omega.shape, dtype=complex)
        for k, w in enumerate(omega):
            z = np.exp(1j * w)
            gains[k] = c @ np.linalg.solve(z * np.eye(size) - self.transition, self.input_vector) + d
        return gains

    def poles(self):
        return np.linalg.eigvals(self.transition)


# ---- circuit -------------------------------------------------------------------

class Circuit:
    def __init__(self, capacitors, phases, amplifiers, fixed=None, source="vin"):
        self.capacitors = list(capacitors)
        self.phases = [dict(phase) for phase in phases]
        self.amplifiers = list(amplifiers)
        self.fixed = dict(fixed if fixed is not None else {"0": 0.0})
        self.source = source

        plates = [p for cap in self.capacitors for p in cap.plates]
        if len(set(plates)) != len(plates):
            raise ValueError("two capacitors share a plate name")
        for number, phase in enumerate(self.phases, start=1):
            unknown = set(phase) - set(plates)
            if unknown:
                raise ValueError(f"phase {number} names unknown plates {sorted(unknown)}")

    def solve_phase(self, index):
        phase = self.phases[index]
        caps = self.capacitors
        size = len(caps)
        outputs = {amp.out: amp for amp in self.amplifiers}

        # active capacitors have both plates on a net
        active = []
        for i, cap in enumerate(caps):
            plate_a, plate_b = cap.plates
            if phase.get(plate_a) is not None and phase.get(plate_b) is not None:
                active.append(i)

        driven = set(self.fixed) | {self.source}
        named = {phase[p] for i in active for p in caps[i].plates}
        named |= {amp.out for amp in self.amplifiers} | {amp.inn for amp in self.amplifiers}
        unknowns = sorted(named - driven)
        row = {net: k for k, net in enumerate(unknowns)}
        count = len(unknowns)

        # M v = Bq q + Bu u + B0
        matrix = np.zeros((count, count))
        rhs_q = np.zeros((count, size))
        rhs_u = np.zeros(count)
        rhs_0 = np.zeros(count)

        def move_known(r, net, weight):
            """Add weight * v(net) to the left side, or its negative to the right."""
            if net in row:
                matrix[r, row[net]] += weight
            elif net == self.source:
                rhs_u[r] -= weight
            else:
                rhs_0[r] -= weight * self.fixed[net]

        for net in unknowns:
            r = row[net]
            if net in outputs:
                amp = outputs[net]
                move_known(r, amp.inn, 1.0)
                if not math.isinf(amp.gain):
                    move_known(r, amp.out, 1.0 / amp.gain)
                rhs_0[r] += amp.offset
                continue

            # charge brought in by every plate on this net
            for i in active:
                cap = caps[i]
                plate_a, plate_b = cap.plates
                for plate, other, sign in ((plate_a, plate_b, 1.0), (plate_b, plate_a, -1.0)):
                    if phase[plate] != net:
                        continue
                    move_known(r, net, cap.value)
                    move_known(r, phase[other], -cap.value)
                    rhs_q[r, i] += sign

        if count:
            try:
                solved = np.linalg.solve(matrix, np.column_stack([rhs_q, rhs_u, rhs_0]))
            except np.linalg.LinAlgError as error:
                raise ValueError(f"phase {index + 1}: a net has no defined voltage") from error
        else:
            solved = np.zeros((0, size + 2))

        # every net of the phase, linear in (q, u, 1)
        nets = unknowns + sorted(driven)
        voltage_q = np.zeros((len(nets), size))
        voltage_u = np.zeros(len(nets))
        voltage_0 = np.zeros(len(nets))
        voltage_q[:count] = solved[:, :size]
        voltage_u[:count] = solved[:, size]
        voltage_0[:count] = solved[:, size + 1]
        for k, net in enumerate(nets[count:], start=count):
            if net == self.source:
                voltage_u[k] = 1.0
            else:
                voltage_0[k] = self.fixed[net]

        # new plate charges; floating capacitors keep theirs
        charge_q = np.eye(size)
        charge_u = np.zeros(size)
        charge_0 = np.zeros(size)
        for i in active:
            cap = caps[i]
            plate_a, plate_b = cap.plates
            ka, kb = nets.index(phase[plate_a]), nets.index(phase[plate_b])
            charge_q[i] = cap.value * (voltage_q[ka] - voltage_q[kb])
            charge_u[i] = cap.value * (voltage_u[ka] - voltage_u[kb])
            charge_0[i] = cap.value * (voltage_0[ka] - voltage_0[kb])

        return PhaseMap(nets, voltage_q, voltage_u, voltage_0, charge_q, charge_u, charge_0)

    def period(self):
        steps = [self.solve_phase(k) for k in range(len(self.phases))]
        size = len(self.capacitors)
        transition, drive, offset = np.eye(size), np.zeros(size), np.zeros(size)
        for step in steps:
            transition, drive, offset = (step.charge_q @ transition,
                                         step.charge_q @ drive + step.charge_u,
                                         step.charge_q @ offset + step.charge_0)
        return Period(transition, drive, offset, steps)

    def run(self, inputs, charges=None):
        """Net voltages at the end of every phase for one input sample per period."""
        steps = [self.solve_phase(k) for k in range(len(self.phases))]
        q = np.zeros(len(self.capacitors)) if charges is None else np.array(charges, float)
        history = []
        for u in inputs:
            record = []
            for step in steps:
                volts = step.voltage_q @ q + step.voltage_u * u + step.voltage_0
                record.append(dict(zip(step.nets, volts)))
                q = step.charge_q @ q + step.charge_u * u + step.charge_0
            history.append(record)
        return history, q


def phases_from_table(table, count=2):
    """Turn {plate: (net in phase 1, net in phase 2, ...)} into per-phase maps."""
    phases = [{} for _ in range(count)]
    for plate, nets in table.items():
        if isinstance(nets, str):
            nets = (nets,) * count
        if len(nets) != count:
            raise ValueError(f"plate {plate} lists {len(nets)} phases, not {count}")
        for k, net in enumerate(nets):
            if net is not None:
                phases[k][plate] = net
    return phases


# ---- pole figures --------------------------------------------------------------

def pole_frequency(pole, fs):
    return fs * abs(np.log(complex(pole))) / (2 * math.pi)


def pole_q(pole):
    return abs(np.log(complex(pole))) / (-2 * math.log(abs(pole)))


def resonant_pole(poles):
    """The complex pole of largest radius, upper half plane."""
    poles = np.asarray(poles, dtype=complex)
    upper = poles[poles.imag > 1e-9]
    if upper.size == 0:
        raise ValueError("no complex pole pair")
    return upper[np.argmax(np.abs(upper))]


def peak_magnitude(gain_at, centre, width, points=401, iterations=80):
    """Largest |gain_at(omega)| near `centre`, grid search then golden section."""
    low, high = max(centre - width, 1e-9), min(centre + width, math.pi - 1e-9)
    grid = np.linspace(low, high, points)
    values = np.abs(gain_at(grid))
    k = int(np.argmax(values))
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, points - 1)]

    ratio = (math.sqrt(5) - 1) / 2
    x1, x2 = high - ratio * (high - low), low + ratio * (high - low)
    f1, f2 = abs(gain_at(x1)[0]), abs(gain_at(x2)[0])
    for _ in range(iterations):
        if f1 < f2:
            low, x1, f1 = x1, x2, f2
            x2 = low + ratio * (high - low)
            f2 = abs(gain_at(x2)[0])
        else:
            high, x2, f2 = x2, x1, f1
            x1 = high - ratio * (high - low)
            f1 = abs(gain_at(x1)[0])
    omega = (low + high) / 2
    return abs(gain_at(omega)[0]), omega
