# -----------------------------------------------------------------------------
# regulators.py : regulator phase margins and start-up settling
# -----------------------------------------------------------------------------
"""Figures of benches/regulators.sp and benches/startup.sp.

`python3 -m tresq.regulators loop` reads one record per case of the loop-gain
deck.  Each holds, against frequency, the driver-side voltage and the
gate-side voltage of the voltage copy and the ammeter current of the current
copy, all three complex.  With Tv = -V(drive) / V(load) and
Ti = -I(meter) / (I(meter) + I(injected)), T = (Tv Ti - 1) / (Tv + Ti + 2).

`python3 -m tresq.regulators startup` reads the supply-ramp record and prints
the time after the ramp starts at which the last level is last outside 1 % of
its final value.

`python3 -m tresq.regulators kick` reads vcmi after one charge step and during
a train of charge pulses whose size follows a 500 kHz sine, and prints the
residual per picocoulomb at fixed delays after the pulse.
"""

import math
import os
import sys

import numpy as np

LOOPS = {
    "vcmi": ("vcmi_plates", "vcmi_bare"),
    "ret": ("ret_p1", "ret_p2", "ret_p3", "ret_p4"),
}
INJECTED = 1.0                       # A, the shunt source of the current copy
MIN_POINTS = 20

LEVELS = ("vcmi", "nbias", "pbias", "retbias", "ret1", "ret2")
RAMP_START = 0.0
FINAL_WINDOW = 1e-6
TOLERANCE = 0.01
MIN_LEVEL = 0.05                     # V, a final value below this has no 1 % band

KICK_CHARGE = 2.5e-12                # C, as benches/vcmi_kick.sp
KICK_STEP_AT = 1e-6
KICK_TRAIN_AT = 2e-6
KICK_PERIOD = 100e-9
KICK_MODULATION = 500e3
KICK_REST = 200e-9                   # s of quiet record before each start
STEP_DELAYS = (45e-9, 95e-9)
TRAIN_DELAY = 46e-9
TRAIN_FIT_PERIODS = 2                # whole modulation periods at the end of the record
KICK_MIN_PEAK = 0.1                  # mV/pC, less means the pulses never reached vcmi


class RegulatorError(ValueError):
    """A record that gives no margin or settling time."""


# ---- records ---------------------------------------------------------------------

def load_table(path, columns):
    """Numeric table of exactly `columns` columns and finite values."""
    if not os.path.exists(path):
        raise RegulatorError(f"{path}: no record written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RegulatorError(f"{path}: garbled record ({error})") from None
    if data.shape[1] != columns or len(data) < MIN_POINTS:
        raise RegulatorError(f"{path}: expected {columns} columns and {MIN_POINTS} rows or more, "
                             f"got {data.shape[1]} and {len(data)}")
    if not np.all(np.isfinite(data)):
        raise RegulatorError(f"{path}: record holds inf or nan")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RegulatorError(f"{path}: the sweep does not increase")
    return data


def read_case(path):
    """Frequency, Tv and Ti of one case (wrdata: frequency, real, imaginary per vector)."""
    data = load_table(path, 9)
    frequency = data[:, 0]
    if not (np.array_equal(frequency, data[:, 3]) and np.array_equal(frequency, data[:, 6])):
        raise RegulatorError(f"{path}: the three vectors are not on one sweep")
    drive = data[:, 1] + 1j * data[:, 2]
    load = data[:, 4] + 1j * data[:, 5]
    meter = data[:, 7] + 1j * data[:, 8]
    return frequency, -drive / load, -meter / (meter + INJECTED)


# ---- loop gain ------------------------------------------------------------------------

def double_injection(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(frequency, gain):
    """(margin in degrees, frequency) at every unity crossing of |T|.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop must sit within 90 degrees of zero.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise RegulatorError(f"T has phase {phase[0]:.0f} deg at {frequency[0]:.3g} Hz, "
                             f"the loop is not negative feedback there")
    found = []
    for index in range(1, len(frequency)):
        low, high = magnitude[index - 1], magnitude[index]
        if (low - 1) * (high - 1) > 0 or low == high:
            continue
        share = math.log(low) / (math.log(low) - math.log(high))
        angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
        at = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
        found.append((180 + angle, at))
    if not found:
        raise RegulatorError(f"|T| runs from {magnitude[0]:.3g} to {magnitude[-1]:.3g} "
                             f"and never crosses 1")
    return found


def least_margin(cases):
    """(name, margin, frequency) of the least margin over named crossing lists."""
    if not cases:
        raise RegulatorError("no case to judge")
    return min(((name, margin, at) for name, found in cases.items() for margin, at in found),
               key=lambda item: item[1])


def loop_post(folder):
    for loop, names in LOOPS.items():
        cases = {}
        for name in names:
            frequency, tv, ti = read_case(os.path.join(folder, f"{name}.txt"))
            gain = double_injection(tv, ti)
            cases[name] = crossings(frequency, gain)
            margin, at = min(cases[name])
            print(f"pm_{name}_deg = {margin:.2f}")
            print(f"ugf_{name}_mhz = {at / 1e6:.3f}")
            print(f"dc_gain_{name} = {abs(gain[0]):.1f}")
        _, margin, at = least_margin(cases)
        print(f"pm_{loop}_deg = {margin:.2f}")
        print(f"ugf_{loop}_mhz = {at / 1e6:.3f}")


# ---- start-up -------------------------------------------------------------------------

def settle_time(time, value, start=RAMP_START, window=FINAL_WINDOW, tolerance=TOLERANCE):
    """Time after `start` at which `value` is last outside its band about the final value.

    The final value is the time average over the last `window`, so uneven
    simulator steps do not weight it.
    """
    if time[-1] - window <= start:
        raise RegulatorError(f"the record ends at {time[-1] * 1e6:.3g} us, too short for a "
                             f"{window * 1e6:.3g} us final window")
    grid = np.linspace(time[-1] - window, time[-1], 2001)
    final = float(np.mean(np.interp(grid, time, value)))
    if abs(final) < MIN_LEVEL:
        raise RegulatorError(f"final value {final:.4f} V is too close to zero for a relative band")
    outside = np.nonzero((np.abs(value - final) > tolerance * abs(final)) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 < len(time):
        # interpolate the return into the band
        band = tolerance * abs(final)
        before, after = abs(value[last] - final), abs(value[last + 1] - final)
        share = (before - band) / (before - after) if before != after else 0.0
        crossing = time[last] + share * (time[last + 1] - time[last])
    else:
        crossing = time[last]
    return crossing - start, final


def latest_settling(records):
    """(name, time) of the level that settles last."""
    if not records:
        raise RegulatorError("no level to judge")
    return max(records.items(), key=lambda item: item[1])


def startup_post(folder):
    data = load_table(os.path.join(folder, "startup.txt"), 2 * len(LEVELS))
    time = data[:, 0]
    times = {}
    for index, name in enumerate(LEVELS):
        if not np.array_equal(data[:, 2 * index], time):
            raise RegulatorError(f"{name} is not on the common time axis")
        times[name], final = settle_time(time, data[:, 2 * index + 1])
        print(f"settle_{name}_us = {times[name] * 1e6:.3f}")
        print(f"final_{name}_v = {final:.4f}")
    _, latest = latest_settling(times)
    print(f"settle_us = {latest * 1e6:.3f}")


# ---- charge kicks ---------------------------------------------------------------------

def mean_over(time, value, start, stop):
    """Time average of `value` over [start, stop]."""
    if start < time[0] or stop > time[-1]:
        raise RegulatorError(f"the record ({time[0] * 1e6:.3g} to {time[-1] * 1e6:.3g} us) does not "
                             f"cover {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    grid = np.linspace(start, stop, 401)
    return float(np.mean(np.interp(grid, time, value)))


def step_residuals(time, value, at=KICK_STEP_AT, charge=KICK_CHARGE, delays=STEP_DELAYS):
    """Residual in mV/pC at each delay after one charge step, against the level before it."""
    rest = mean_over(time, value, at - KICK_REST, at)
    for delay in delays:
        if at + delay > time[-1]:
            raise RegulatorError(f"the record ends before {delay * 1e9:.0f} ns after the step")
    return [(float(np.interp(at + delay, time, value)) - rest) * 1e3 / (charge * 1e12) for delay in delays]


def step_peak(time, value, at=KICK_STEP_AT, charge=KICK_CHARGE, window=STEP_DELAYS[0]):
    """Largest excursion in mV/pC within `window` after the step, with its sign."""
    rest = mean_over(time, value, at - KICK_REST, at)
    inside = (time >= at) & (time <= at + window)
    if np.count_nonzero(inside) < 2:
        raise RegulatorError("the record holds no points within the step's window")
    excursion = value[inside] - rest
    return float(excursion[np.argmax(np.abs(excursion))]) * 1e3 / (charge * 1e12)


def train_residual(time, value, at=KICK_TRAIN_AT, charge=KICK_CHARGE, period=KICK_PERIOD,
                   modulation=KICK_MODULATION, delay=TRAIN_DELAY, periods=TRAIN_FIT_PERIODS):
    """Amplitude in mV/pC of the modulation tone in vcmi read `delay` after each pulse.

    The readings of the last `periods` whole modulation periods are fitted with
    the tone, an offset and a slope, so a slow drift does not enter the figure.
    """
    per_period = round(1 / (modulation * period))
    count = int((time[-1] - delay - at) / period + 1e-6) + 1
    used = periods * per_period
    if count < used + per_period:
        raise RegulatorError(f"the record holds {count} pulses, {used + per_period} are needed")
    index = np.arange(count - used, count)
    reading = np.interp(at + index * period + delay, time, value)
    angle = 2 * math.pi * modulation * period * index
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(used), index - index.mean()])
    coefficients = np.linalg.lstsq(basis, reading, rcond=None)[0]
    return float(math.hypot(coefficients[0], coefficients[1])) * 1e3 / (charge * 1e12)


def kick_post(folder):
    data = load_table(os.path.join(folder, "kick.txt"), 4)
    time = data[:, 0]
    if not np.array_equal(data[:, 2], time):
        raise RegulatorError("the two records are not on one time axis")
    peak = step_peak(time, data[:, 1])
    train_peak = step_peak(time, data[:, 3], at=KICK_TRAIN_AT, window=time[-1] - KICK_TRAIN_AT)
    for name, value in (("step", peak), ("train", train_peak)):
        if abs(value) < KICK_MIN_PEAK:
            raise RegulatorError(f"the {name} moved vcmi by {value:.3g} mV/pC at most, "
                                 f"so its pulses did not reach vcmi")
    early, late = step_residuals(time, data[:, 1])
    print(f"vcmi_rest_v = {mean_over(time, data[:, 1], KICK_STEP_AT - KICK_REST, KICK_STEP_AT):.4f}")
    print(f"step_peak_mv_pc = {peak:.3f}")
    print(f"step_45ns_mv_pc = {early:.3f}")
    print(f"step_95ns_mv_pc = {late:.3f}")
    print(f"train_46ns_mv_pc = {train_residual(time, data[:, 3]):.3f}")


def main(arguments):
    commands = {"loop": loop_post, "startup": startup_post, "kick": kick_post}
    if len(arguments) != 1 or arguments[0] not in commands:
        print("usage: python3 -m tresq.regulators loop|startup|kick", file=sys.stderr)
        return 2
    try:
        commands[arguments[0]](os.environ.get("SIGNOFF_DIR", "."))
    except RegulatorError as error:
        print(f"regulator error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
