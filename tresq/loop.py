# -----------------------------------------------------------------------------
# loop.py : phase margin from the amp_loop and ki_loop .ac records
# -----------------------------------------------------------------------------
"""Phase margin of each amplifier loop in each held clock phase.

Each loop is broken at the amplifier's output port. With a series voltage
injected, Tv = -V(amp) / V(net); with a shunt current I into the net,
Ti = -I(amp) / (I(amp) + I). The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2)
(Middlebrook's double injection), and the margin is 180 degrees plus the
phase of T where |T| first falls through 1.
"""

import math
import os
import sys

import numpy as np

AMPLIFIERS = ("amp1", "amp2")
CONFIGURATIONS = {                   # name: (clock held high, rst_int high)
    "p1_reset": (1, 1),
    "p1":       (1, 0),
    "p2":       (0, 0),
    "p2_reset": (0, 1),
}
SWEEP = (100e3, 1e9, 20)             # start, stop (Hz), points a decade
VCM = 0.45
SWING = 0.2                          # output window about vcm, headroom rule
# Largest move of a floating net at the .op (V). A bootstrapped gate that has
# drooped 0.2 V raises its switch's on-resistance by about 15 %.
KEEP_LIMITS = {"gate": 0.2, "plate": 0.02}


class LoopError(ValueError):
    """A record that gives no loop gain."""


# ---- records -------------------------------------------------------------------

def read_table(path, columns):
    """Rows of a wrdata file, every row with exactly the given number of columns."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"{os.path.basename(path)}: {error.strerror}") from None
    if not rows:
        raise LoopError(f"{os.path.basename(path)} is empty")
    try:
        table = np.array([[float(value) for value in row] for row in rows if len(row) == columns])
    except ValueError:
        raise LoopError(f"{os.path.basename(path)} holds a value that is not a number") from None
    if len(table) != len(rows) or not np.all(np.isfinite(table)):
        raise LoopError(f"{os.path.basename(path)} is garbled (expected {columns} finite columns)")
    return table


def read_sweep(folder, configuration, amplifier):
    """Frequency, Tv and Ti of one loop from its two .ac records."""
    stem = os.path.join(folder, f"loop_{configuration}_{amplifier}")
    voltage = read_table(stem + "_v.txt", 6)
    current = read_table(stem + "_i.txt", 3)
    frequency = voltage[:, 0]
    same_grid = (len(current) == len(voltage) and np.allclose(voltage[:, 3], frequency, rtol=1e-9)
                 and np.allclose(current[:, 0], frequency, rtol=1e-9))
    if not same_grid or len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{configuration} {amplifier}: the two sweeps do not share one rising grid")
    amp = voltage[:, 1] + 1j * voltage[:, 2]
    net = voltage[:, 4] + 1j * voltage[:, 5]
    amp_current = current[:, 1] + 1j * current[:, 2]
    tv = -amp / net
    ti = -amp_current / (amp_current + 1.0)
    return frequency, tv, ti


def read_levels(folder, configuration):
    """Operating point of one configuration: both outputs, p1 and the reset latch."""
    table = read_table(os.path.join(folder, f"loop_{configuration}_op.txt"), 18)
    return {"amp1": table[0, 1], "amp2": table[0, 3], "p1": table[0, 9], "rst_late": table[0, 13],
            "gate": table[0, 15], "plate": table[0, 17]}


# ---- loop gain and margin -----------------------------------------------------

def middlebrook(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Margin (deg) and crossover (Hz) at the first fall of |T| through 1."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise LoopError(f"|T| is {magnitude[0]:.3f} at {frequency[0]:.3g} Hz, no crossover in the sweep")
    if abs(phase[0]) > 90:
        raise LoopError(f"T has phase {phase[0]:.0f} deg at {frequency[0]:.3g} Hz, not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise LoopError(f"|T| is {magnitude[-1]:.3f} at {frequency[-1]:.3g} Hz, no crossover in the sweep")
    index = below[0]
    low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = low / (low - high)
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    crossover = math.exp(math.log(frequency[index - 1])
                         + share * math.log(frequency[index] / frequency[index - 1]))
    return 180 + crossing, crossover


def check_state(configuration, levels, vdd=1.8):
    """The held phase and the reset latch must be what the configuration asks for."""
    held, reset = CONFIGURATIONS[configuration]
    for signal, wanted in (("p1", held), ("rst_late", reset)):
        if (levels[signal] > vdd / 2) != bool(wanted):
            raise LoopError(f"{configuration}: {signal} is {levels[signal]:.2f} V at the operating point")


def check_keepers(configuration, levels):
    """Leakage must not have pulled a kept net away from its clocked level."""
    for kind, limit in KEEP_LIMITS.items():
        if not 0 <= levels[kind] <= limit:
            raise LoopError(f"{configuration}: a floating {kind} moved {1e3 * levels[kind]:.1f} mV at the "
                            f"operating point (limit {1e3 * limit:.0f} mV), so the switches are not as clocked")


def check_level(name, level):
    if abs(level - VCM) > SWING:
        raise LoopError(f"{name} sits at {level:.3f} V, outside vcm +-{SWING} V: railed, no valid margin")


# ---- bench -------------------------------------------------------------------

def main(folder, amplifiers=AMPLIFIERS):
    margins = {}
    for configuration in CONFIGURATIONS:
        levels = read_levels(folder, configuration)
        check_state(configuration, levels)
        check_keepers(configuration, levels)
        print(f"gate_moved_{configuration}_mv = {1e3 * levels['gate']:.2f}")
        print(f"plate_moved_{configuration}_mv = {1e3 * levels['plate']:.2f}")
        for amplifier in amplifiers:
            name = f"{amplifier}_{configuration}"
            print(f"out_{name}_v = {levels[amplifier]:.4f}")
            check_level(name, levels[amplifier])
            frequency, tv, ti = read_sweep(folder, configuration, amplifier)
            gain = middlebrook(tv, ti)
            margin, crossover = phase_margin(frequency, gain)
            margins[name] = margin
            print(f"pm_{name} = {margin:.2f}")
            print(f"fc_{name}_mhz = {crossover / 1e6:.2f}")
            print(f"t0_{name} = {abs(gain[0]):.2f}")
    worst = min(margins, key=margins.get)
    print(f"pm_deg = {margins[worst]:.2f}")
    return worst, margins


BENCHES = {"amp": AMPLIFIERS, "ki": ("amp2",)}   # amp_loop, and ki_loop on the Ki core alone


def amplifiers_of(arguments):
    bench = arguments[0] if arguments else "amp"
    if len(arguments) > 1 or bench not in BENCHES:
        raise LoopError(f"unknown bench {' '.join(arguments)!r}, expected one of {', '.join(BENCHES)}")
    return BENCHES[bench]


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), amplifiers_of(sys.argv[1:]))
    except LoopError as error:
        print(f"loop error: {error}", file=sys.stderr)
        sys.exit(1)
