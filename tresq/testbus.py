# -----------------------------------------------------------------------------
# testbus.py : incremental gain of the test bus over the ring span
# -----------------------------------------------------------------------------
"""Gain and gain flatness of the test bus from a triangle-ramp record."""

import os
import sys

import numpy as np

from tresq import bench

COLUMNS = ["v1", "v2", "tbus", "ring"]
SPAN = 60e-3                         # V either side of the rest level
TURN_MARGIN = 20e-3                  # V, every turn of the ramp lies this far outside the span
DEGREE = 4                           # polynomial of tbus against the input on each leg
GRID = 121
MIN_LEG_SAMPLES = 50
MAX_RESIDUAL = 0.2e-3                # V rms about the fitted polynomial
DEAD_BAND = 1e-6                     # V, sample-to-sample moves below this have no direction


class TestbusError(ValueError):
    """A record that gives no gain figure."""


def read_record(path):
    try:
        return bench.read_columns(path, COLUMNS)
    except bench.BenchError as error:
        raise TestbusError(str(error)) from None


def after_ring(time, signals):
    """Samples from the first rise of ring to half its top level on."""
    ring = signals["ring"]
    top = float(np.max(ring))
    if top < 0.5:
        raise TestbusError("ring never rises")
    high = np.nonzero(ring > top / 2)[0]
    start = int(high[0])
    if start == 0 or ring[0] > top / 2:
        raise TestbusError("ring is high from the start, so the bias hold was never released")
    return start


def selected_input(signals, start):
    """The integrator output that moves after ring rises, and the other one."""
    moves = {name: float(np.ptp(signals[name][start:])) for name in ("v1", "v2")}
    chosen = max(moves, key=moves.get)
    other = "v1" if chosen == "v2" else "v2"
    if moves[chosen] < 2 * (SPAN + TURN_MARGIN):
        raise TestbusError(f"the input moves by only {moves[chosen] * 1e3:.1f} mV after ring rises")
    if moves[other] > 0.1 * moves[chosen]:
        raise TestbusError("both integrator outputs move, so the selected one is not known")
    return chosen


def legs(value):
    """Index ranges of the monotonic runs of a ramp."""
    step = np.diff(value)
    direction = np.where(step > DEAD_BAND, 1, np.where(step < -DEAD_BAND, -1, 0))
    runs = []
    begin = None
    for index, sign in enumerate(direction):
        if begin is not None and sign != direction[begin]:
            runs.append((begin, index + 1, int(direction[begin])))
            begin = None
        if begin is None and sign != 0:
            begin = index
    if begin is not None:
        runs.append((begin, len(value), int(direction[begin])))
    return runs


def leg_gain(offset, output, grid):
    """Slope of the fitted output polynomial on the grid of offsets."""
    inside = np.abs(offset) <= SPAN
    if np.count_nonzero(inside) < MIN_LEG_SAMPLES:
        raise TestbusError(f"a leg has only {np.count_nonzero(inside)} samples inside the span")
    coefficients = np.polyfit(offset[inside], output[inside], DEGREE)
    residual = output[inside] - np.polyval(coefficients, offset[inside])
    if np.sqrt(np.mean(residual ** 2)) > MAX_RESIDUAL:
        raise TestbusError(f"tbus leaves the fitted curve by {np.std(residual) * 1e3:.2f} mV rms")
    return np.polyval(np.polyder(coefficients), grid)


def gain_curve(record):
    """Gain against input offset, the droop part of each direction removed.

    A leak on the coupling capacitor's far plate adds a drift to every leg
    that keeps its sign while the ramp reverses, so the rising and falling
    slopes are off by equal and opposite amounts at the same level. Their
    mean is the gain and half their difference the drift.
    """
    time, signals = record
    start = after_ring(time, signals)
    name = selected_input(signals, start)
    value = signals[name][start:]
    output = signals["tbus"][start:]
    rest = float(np.max(value) + np.min(value)) / 2

    grid = np.linspace(-SPAN, SPAN, GRID)
    curves = {1: [], -1: []}
    for begin, end, direction in legs(value):
        offset = value[begin:end] - rest
        if offset.min() > -(SPAN + TURN_MARGIN) or offset.max() < SPAN + TURN_MARGIN:
            continue
        curves[direction].append(leg_gain(offset, output[begin:end], grid))
    if not curves[1] or not curves[-1]:
        raise TestbusError("the record needs a rising and a falling leg across the whole span and its margin")

    rising = np.mean(curves[1], axis=0)
    falling = np.mean(curves[-1], axis=0)
    return name, rest, grid, (rising + falling) / 2, (rising - falling) / 2


def figures(record):
    name, rest, grid, gain, drift = gain_curve(record)
    mean = float(np.mean(gain))
    if mean <= 0:
        raise TestbusError(f"tbus moves against the input (gain {mean:.4f})")
    return {
        "input": name,
        "rest_v": rest,
        "gain": mean,
        "gain_flatness_pct": float(np.max(np.abs(gain - mean)) / mean * 100),
        "droop_pct": float(np.max(np.abs(drift)) / mean * 100),
    }


def main(folder):
    result = figures(read_record(os.path.join(folder, "testbus.txt")))
    print(f"selected_input = {result['input'][1]}")
    for key in ("rest_v", "gain", "gain_flatness_pct", "droop_pct"):
        print(f"{key} = {result[key]:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except TestbusError as error:
        print(f"testbus error: {error}", file=sys.stderr)
        sys.exit(1)
