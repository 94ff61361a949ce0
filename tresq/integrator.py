# -----------------------------------------------------------------------------
# integrator.py : gain, pole and offset of each GOC integrator alone
# -----------------------------------------------------------------------------
"""Per-cycle fit of each integrator of benches/integrator.sp.

The Nagaraj output V1 is read where CA samples it (p2d falling) and fitted as
V1[n] = p V1[n-1] + kc V2[n] + ke (V2[n] - V2[n-1]) + c.  The Ki state V2 is
read where its integration ends (p1 falling) and fitted as
V2[n] = p V2[n-1] + ka V1[n-1] + c, and its hold as the move of V2 from there
to the end of phase 2, where CC, CE and the next section sample it.  Gains are
judged against the unit ratios of the built set, and the charge model of the
same integrator at A0 = 100 is fitted on the same input for reference.

The same fits with one more term, the previous period's output step, give
each integrator's response at fp, and from it the gain error m and phase
error theta of H = H_ideal / (1 + m - j theta), as biquad.integrator_error
defines them.  The pole moves by -(m1 + m2) / 2.
"""

from collections import namedtuple
import math
import os
import sys

import numpy as np

from tresq import bench, biquad, synthesis

COLUMNS = ["nag_v1", "nag_v2", "ki_v1", "ki_v2", "vcm", "p1", "p2d"]
MIN_CYCLES = 20                  # fitted periods after the first step
STEP_LEVEL = 0.02                # V from one period to the next, the input steps
MIN_CLOCK = 0.5                  # V, high level of p1 and p2d
MAX_CONDITION = 1e6              # of the scaled regressors
FP = synthesis.FP

Fit = namedtuple("Fit", "pole gains drift rms memory")
Hold = namedtuple("Hold", "gain step shift")


class IntegratorError(ValueError):
    """A record that gives no integrator figure."""


# ---- record ----------------------------------------------------------------------

def read_record(path):
    try:
        return bench.read_columns(path, COLUMNS)
    except bench.BenchError as error:
        raise IntegratorError(str(error)) from None


def falling_edges(time, clock):
    high = float(np.max(clock))
    if high < MIN_CLOCK:
        raise IntegratorError(f"the clock never rises above {high:.2f} V")
    level = high / 2
    index = np.nonzero((clock[:-1] > level) & (clock[1:] <= level))[0]
    share = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def period_ends(time, signals):
    """End of phase 1 and of phase 2 (p1 and p2d falling) of each whole period."""
    phase1 = falling_edges(time, signals["p1"])
    phase2 = falling_edges(time, signals["p2d"])
    ends = []
    for edge in phase1:
        later = phase2[phase2 > edge]
        if later.size:
            ends.append((edge, later[0]))
    if len(ends) < 2:
        raise IntegratorError("the record holds fewer than two clock periods")
    first, second = np.array(ends).T
    return first, second


def first_step(values):
    """First period whose input differs from the one before by a step."""
    moved = np.nonzero(np.abs(np.diff(values)) > STEP_LEVEL)[0]
    if moved.size == 0:
        raise IntegratorError("the input never steps")
    return int(moved[0]) + 1


# ---- fits -----------------------------------------------------------------------

def least_squares(target, columns, label):
    matrix = np.column_stack(columns + [np.ones(len(target))])
    if len(target) < MIN_CYCLES:
        raise IntegratorError(f"{label}: {len(target)} periods after the first step, "
                              f"at least {MIN_CYCLES} needed")
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0) or np.linalg.cond(matrix / scale) > MAX_CONDITION:
        raise IntegratorError(f"{label}: the input does not vary enough to separate the terms")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def fit_nagaraj(output, source, memory=False):
    """Inputs referred to vcm; output[n] and source[n] at the end of phase 2."""
    first = 2 if memory else 1
    columns = [output[first - 1:-1], source[first:], source[first:] - source[first - 1:-1]]
    if memory:
        columns.append(output[1:-1] - output[:-2])
    solution, rms = least_squares(output[first:], columns, "Nagaraj integrator")
    pole, through_cc, through_ce = solution[:3]
    return Fit(pole, (through_cc, through_ce), solution[-1], rms, solution[3] if memory else 0.0)


def fit_ki(state, source, memory=False):
    """state[n] at the end of phase 1, source[n] at the end of phase 2."""
    first = 2 if memory else 1
    columns = [state[first - 1:-1], source[first - 1:-1]]
    if memory:
        columns.append(state[1:-1] - state[:-2])
    solution, rms = least_squares(state[first:], columns, "Ki integrator")
    pole, through_ca = solution[:2]
    return Fit(pole, (through_ca,), solution[-1], rms, solution[2] if memory else 0.0)


def fit_hold(held, state):
    """held[n] = (1 + gain) state[n] + step (state[n] - state[n-1]) + shift."""
    solution, _ = least_squares(held[1:] - state[1:], [state[1:], state[1:] - state[:-1]],
                                "Ki hold")
    return Hold(*solution)


def hold_kick(held, output, source):
    """Share of the phase-1 step of V2 that reaches V1 while V1 holds."""
    solution, _ = least_squares(held[1:] - output[:-1], [source[1:] - source[:-1]],
                                "Nagaraj hold")
    return solution[0]


# ---- response at fp -----------------------------------------------------------------

def recursion(fit, z):
    """1 / (1 - p z^-1 - g (z^-1 - z^-2)) of a fit with memory g."""
    return 1 / (1 - fit.pole / z - fit.memory * (1 / z - 1 / z ** 2))


def errors_at_fp(actual, ideal):
    """Gain error m and phase error theta from H_ideal / H = 1 + m - j theta."""
    ratio = ideal / actual - 1
    return float(ratio.real), float(-ratio.imag)


def nagaraj_errors(fit, ideal, frequency=FP):
    z = np.exp(2j * math.pi * frequency / biquad.FS)
    through_cc, through_ce = fit.gains
    actual = (through_cc + through_ce * (1 - 1 / z)) * recursion(fit, z)
    wanted = (ideal[0] + ideal[1] * (1 - 1 / z)) / (1 - 1 / z)
    return errors_at_fp(actual, wanted)


def ki_errors(fit, hold, ideal, frequency=FP):
    """Errors of V2 read at the end of phase 2, hold included."""
    z = np.exp(2j * math.pi * frequency / biquad.FS)
    held = 1 + hold.gain + hold.step * (1 - 1 / z)
    actual = fit.gains[0] / z * recursion(fit, z) * held
    return errors_at_fp(actual, ideal[0] / z / (1 - 1 / z))


# ---- ideal and model -------------------------------------------------------------

def unit_counts():
    return synthesis.unit_counts(synthesis.built())


def ideal_gains(counts):
    return {"nagaraj": (-counts["CC"] / counts["CD"], -counts["CE"] / counts["CD"]),
            "ki": (counts["CA"] / counts["CB"],)}


def model_errors(counts, gain=synthesis.A0):
    """Gain and phase errors of the charge model at fp, each output where it is sampled."""
    caps = {name: float(units) for name, units in counts.items()}
    return (biquad.integrator_error(biquad.nagaraj_alone, caps, gain, "v1", 1),
            biquad.integrator_error(biquad.ki_alone, caps, gain, "v2", 1))


def model_figures(counts, nagaraj_source, ki_source, gain=synthesis.A0):
    """Fits of the charge model of each integrator on the measured inputs."""
    caps = {name: float(units) for name, units in counts.items()}
    history, _ = biquad.nagaraj_alone(caps, gain).run(nagaraj_source)
    output = np.array([period[1]["v1"] for period in history])
    nagaraj = fit_nagaraj(output, nagaraj_source)

    history, _ = biquad.ki_alone(caps, gain).run(ki_source)
    state = np.array([period[0]["v2"] for period in history])
    held = np.array([period[1]["v2"] for period in history])
    return nagaraj, fit_ki(state, ki_source), fit_hold(held, state)


# ---- record to figures ----------------------------------------------------------

def mean_level(time, value, start):
    """Time average from `start` on, the reference of the fitted periods."""
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise IntegratorError("no record after the first step")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def measure(record):
    time, signals = record
    phase1_end, phase2_end = period_ends(time, signals)

    def at(name, instants, reference):
        return np.interp(instants, time, signals[name]) - reference

    # vcm moves through reset, so each fit takes its mean from its own start

    # Nagaraj: from the period before its first step
    start = first_step(at("nag_v2", phase2_end, 0.0)) - 1
    reference = mean_level(time, signals["vcm"], phase1_end[start])
    source = at("nag_v2", phase2_end, reference)[start:]
    output = at("nag_v1", phase2_end, reference)[start:]
    held = at("nag_v1", phase1_end, reference)[start:]
    nagaraj = fit_nagaraj(output, source)
    nagaraj_memory = fit_nagaraj(output, source, memory=True)
    kick = hold_kick(held, output, source)

    # Ki: from the period whose state first holds a stepped input
    start = first_step(at("ki_v1", phase2_end, 0.0))
    reference = mean_level(time, signals["vcm"], phase1_end[start])
    ki_source = at("ki_v1", phase2_end, reference)[start:]
    state = at("ki_v2", phase1_end, reference)[start:]
    ki_held = at("ki_v2", phase2_end, reference)[start:]
    ki = fit_ki(state, ki_source)
    ki_memory = fit_ki(state, ki_source, memory=True)
    hold = fit_hold(ki_held, state)
    return nagaraj, nagaraj_memory, kick, ki, ki_memory, hold, source, ki_source


def percent_error(value, ideal):
    return 100 * (value / ideal - 1)


def figures(record, counts):
    nagaraj, nagaraj_memory, kick, ki, ki_memory, hold, source, ki_source = measure(record)
    ideal = ideal_gains(counts)
    model_nagaraj, model_ki, model_hold = model_figures(counts, source, ki_source)
    nagaraj_m, nagaraj_theta = nagaraj_errors(nagaraj_memory, ideal["nagaraj"])
    ki_m, ki_theta = ki_errors(ki_memory, hold, ideal["ki"])
    (model_nagaraj_m, model_nagaraj_theta), (model_ki_m, model_ki_theta) = model_errors(counts)

    rows = [
        ("nagaraj_k_error_pct", percent_error(nagaraj.gains[0], ideal["nagaraj"][0])),
        ("nagaraj_ke_error_pct", percent_error(nagaraj.gains[1], ideal["nagaraj"][1])),
        ("nagaraj_leak_pct", 100 * (1 - nagaraj.pole)),
        ("nagaraj_offset_mv", -1e3 * nagaraj.drift / nagaraj.gains[0]),
        ("nagaraj_hold_kick_pct", 100 * kick),
        ("nagaraj_fit_rms_mv", 1e3 * nagaraj.rms),
        ("nagaraj_model_k_error_pct", percent_error(model_nagaraj.gains[0], ideal["nagaraj"][0])),
        ("nagaraj_model_leak_pct", 100 * (1 - model_nagaraj.pole)),
        ("ki_k_error_pct", percent_error(ki.gains[0], ideal["ki"][0])),
        ("ki_leak_pct", 100 * (1 - ki.pole)),
        ("ki_offset_mv", -1e3 * ki.drift / ki.gains[0]),
        ("ki_hold_error_pct", 100 * hold.gain),
        ("ki_hold_step_pct", 100 * hold.step),
        ("ki_fit_rms_mv", 1e3 * ki.rms),
        ("ki_model_k_error_pct", percent_error(model_ki.gains[0], ideal["ki"][0])),
        ("ki_model_leak_pct", 100 * (1 - model_ki.pole)),
        ("ki_model_hold_error_pct", 100 * model_hold.gain),
        ("nagaraj_m_pct", 100 * nagaraj_m),
        ("nagaraj_theta_mrad", 1e3 * nagaraj_theta),
        ("nagaraj_memory_pct", 100 * nagaraj_memory.memory),
        ("ki_m_pct", 100 * ki_m),
        ("ki_theta_mrad", 1e3 * ki_theta),
        ("ki_memory_pct", 100 * ki_memory.memory),
        ("nagaraj_model_m_pct", 100 * model_nagaraj_m),
        ("nagaraj_model_theta_mrad", 1e3 * model_nagaraj_theta),
        ("ki_model_m_pct", 100 * model_ki_m),
        ("ki_model_theta_mrad", 1e3 * model_ki_theta),
        ("fp_shift_pct", -50 * (nagaraj_m + ki_m - model_nagaraj_m - model_ki_m)),
    ]
    for name, value in rows:
        if not math.isfinite(value):
            raise IntegratorError(f"{name} is not a number")
    return rows


def main(folder):
    rows = figures(read_record(os.path.join(folder, "integrator.txt")), unit_counts())
    for name, value in rows:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except IntegratorError as error:
        print(f"integrator error: {error}", file=sys.stderr)
        sys.exit(1)
