# -----------------------------------------------------------------------------
# loop.py : loop gain and phase margin from the amp_loop records
# -----------------------------------------------------------------------------
"""Phase margin of each amplifier loop from tones injected in a held phase.

Each case has a voltage-injection record and a current-injection record.
With Tv = -V(amp) / V(net) and Ti = -I(amp) / I(net), the loop gain is
T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's double injection), and the
phase margin is 180 degrees plus the phase of T where |T| falls through 1.
"""

import math
import os
import sys

import numpy as np

from tresq import bench

TONES = np.array([5e6, 10e6, 15e6, 20e6, 30e6, 40e6, 60e6, 80e6])
PERIOD = 100e-9
PREAMBLE = 1.5e-6                    # clocked, reset for the first three quarters
RESUME_CYCLES = 3                    # clock periods before each held window
HOLD = 600e-9                        # one held window
TONE_LEAD = 100e-9                   # tones start this long into the window
SETTLE = 200e-9                      # analysis starts this long into the window
ITONE = 4e-6                         # shunt tone amplitude, A
CASES = {                            # (held phase 1, amplifier 1 broken): name
    (1, 1): "amp1_p1",
    (1, 0): "amp2_p1",
    (0, 1): "amp1_p2",
    (0, 0): "amp2_p2",
}
COLUMNS = ["a1", "v1", "a2", "v2", "i1", "i2"]


def _windows():
    windows = []
    for index, (held, amp1, kind) in enumerate(
            (held, amp1, kind) for held in (1, 0) for amp1 in (True, False) for kind in ("v", "i")):
        start = PREAMBLE + index * (RESUME_CYCLES * PERIOD + HOLD) + RESUME_CYCLES * PERIOD
        windows.append({"held": held, "amp1": amp1, "kind": kind, "start": start})
    return windows


WINDOWS = _windows()


class LoopError(ValueError):
    """A record that gives no loop gain."""


def phasors(time, value, tones=TONES):
    """Complex amplitude X of Re(X exp(j w t)) at each tone, by least squares."""
    columns = [np.ones_like(time), time - time[0]]
    for frequency in tones:
        omega = 2 * math.pi * frequency
        columns += [np.cos(omega * time), np.sin(omega * time)]
    (coefficients, *_) = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    cosine, sine = coefficients[2::2], coefficients[3::2]
    return cosine - 1j * sine


def read_record(path):
    """Time and the probe signals of the amp_loop record."""
    try:
        return bench.read_columns(path, COLUMNS)
    except bench.BenchError as error:
        raise LoopError(str(error)) from None


def window_slice(record, window):
    """Signals and time inside one window's analysis span (whole tone periods)."""
    time, signals = record
    begin, end = window["start"] + SETTLE, window["start"] + HOLD
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 1000:
        raise LoopError(f"the record does not cover the window at {begin * 1e9:.0f} ns")
    return {name: value[inside] for name, value in signals.items()}, time[inside]


def loop_gain(voltage_record, current_record, amplifier_one, tone_start):
    """T at each tone from the voltage and current windows of one case."""
    amp, net, current = ("a1", "v1", "i1") if amplifier_one else ("a2", "v2", "i2")
    signals, time = voltage_record
    tv = -phasors(time, signals[amp]) / phasors(time, signals[net])
    signals, time = current_record
    amp_current = phasors(time, signals[current])
    network_current = amp_current + injected_current(tone_start)
    ti = -amp_current / network_current
    return (tv * ti - 1) / (tv + ti + 2)


def injected_current(start, amplitude=ITONE):
    """Phasors of the shunt tones sin(w (t - start)) into the network node."""
    omega = 2 * math.pi * TONES
    return amplitude * np.exp(-1j * (omega * start + math.pi / 2))


def phase_margin(gain, tones=TONES):
    """180 + phase of T where |T| first falls through 1 (log-frequency interpolation)."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise LoopError(f"|T| is {magnitude[0]:.3f} at the lowest tone, no crossover in range")
    for index in range(1, len(tones)):
        if magnitude[index] <= 1:
            low, high = magnitude[index - 1], magnitude[index]
            share = math.log(low) / (math.log(low) - math.log(high))
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            frequency = math.exp(math.log(tones[index - 1]) + share * math.log(tones[index] / tones[index - 1]))
            return 180 + crossing, frequency
    raise LoopError(f"|T| is {magnitude[-1]:.3f} at the highest tone, no crossover in range")


def main(folder):
    record = read_record(os.path.join(folder, "loop.txt"))
    margins = {}
    for (held, amplifier_one), name in CASES.items():
        pair = {}
        for window in WINDOWS:
            if window["held"] == held and window["amp1"] == bool(amplifier_one):
                pair[window["kind"]] = window
        gain = loop_gain(window_slice(record, pair["v"]), window_slice(record, pair["i"]),
                         amplifier_one, pair["i"]["start"] + TONE_LEAD)
        margin, crossover = phase_margin(gain)
        margins[name] = margin
        print(f"pm_{name} = {margin:.2f}")
        print(f"fc_{name}_mhz = {crossover / 1e6:.2f}")
    print(f"pm_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except LoopError as error:
        print(f"loop error: {error}", file=sys.stderr)
        sys.exit(1)
