# -----------------------------------------------------------------------------
# synthesis.py : capacitor set, prewarp, unit rounding and trim table
# -----------------------------------------------------------------------------
"""Capacitor synthesis for the 500 kHz, Q 5, 0 dB biquad.

The ideal set keeps CA, CB and CD of the published Q = 16 example and solves
CC, CE and CJ exactly for the pole and the peak gain.  CB and CD are then
prewarped for the amplifier gain A0 and CE is corrected for the residual Q.
Two prewarps are given: the published closed form, kept as a known answer,
and the project's own, solved on the GOC netlist as built.
"""

from collections import namedtuple
import math

import numpy as np

from tresq import biquad
from tresq.charge import pole_frequency, pole_q, resonant_pole


FP = 500e3
Q = 5.0
GAIN_DB = 0.0
A0 = 100.0

CAP_DENSITY = 2.0e-3                 # pF/um2, MiM m3
UNIT_SIDE = 5.83                     # um, drawn W = L
UNIT_EDGE = 0.15                     # um, added to each side for the fringe
UNIT = CAP_DENSITY * (UNIT_SIDE + UNIT_EDGE) ** 2       # pF, about 71.52 fF

CE_TRIM_BITS = 5
CODES = range(2 ** CE_TRIM_BITS)
CODE_MID = 16
GOC_UNITS = 31                       # Cs1, Ch1, Cs2
HOLD_KI_UNITS = 168                  # Ch2, phase-2 feedback factor about 0.8

# Transistor ring-downs at tt (schematic, mid code) of the prewarped set and of
# the set corrected once from it, the second with vcmi settling within each
# phase: the errors that finite gain alone does not give. Both ran with the
# truncation-error tolerance at 7 and carry its errors (doc/notes on the
# truncation error of the ring-down). Their set rings at 499.0 kHz with Q 5.28
# at xtrtol 1, fp is met at every corner and the trim takes up Q, so it is kept.
MEASURED_UNITS = {"CA": 163, "CB": 516, "CC": 156, "CD": 511, "CJ": 31, "CE": 104}
MEASURED_FP = 496.8e3
MEASURED_Q = 6.0
SETTLED_UNITS = {"CA": 194, "CB": 515, "CC": 131, "CD": 509, "CJ": 37, "CE": 104}
SETTLED_FP = 502.8e3
SETTLED_Q = 4.30

UnitRow = namedtuple("UnitRow", "name target units value error")
TrimRow = namedtuple("TrimRow", "code units ce_change fp q gain_db")


# ---- ideal set -------------------------------------------------------------------

def ideal_set(fp=FP, q=Q, gain_db=GAIN_DB, fs=biquad.FS, keep=biquad.STANDARD_Q16):
    """CC, CE and CJ for an exact pole and peak gain, CA, CB and CD kept."""
    w = 2 * math.pi * fp / fs
    log_radius = -w / (2 * q)
    angle = math.sqrt(w * w - log_radius * log_radius)
    radius = math.exp(log_radius)

    # z^2 - 2 r cos(angle) z + r^2 against the charge equations
    ca, cb, cd = keep["CA"], keep["CB"], keep["CD"]
    ce = cd * cb * (1 - radius ** 2) / ca
    cc = cd * cb * (2 - 2 * radius * math.cos(angle)) / ca - ce

    caps = {"CA": ca, "CB": cb, "CC": cc, "CD": cd, "CE": ce, "CJ": 1.0}
    unit_gain = biquad.figures(biquad.conventional(caps)).gain
    caps["CJ"] = 10 ** (gain_db / 20) / unit_gain
    return caps


# ---- published prewarp -------------------------------------------------------------
# "Reducing the errors in the pole frequency, the pole Q and the amplitude at the
# pole frequency of switched-capacitor biquads", sections 2 and 3

def prewarp(c, others, a0=A0):
    """Solve C' = C / (1 + m), m = (C' + sum(others)) / (A0 C')."""
    return (a0 * c - sum(others)) / (a0 + 1)


def published_prewarp(caps, a0=A0):
    """CB' and CD' by the closed form, with Ch1 = CJ on the Nagaraj side."""
    holding = caps["CJ"]
    cd = prewarp(caps["CD"], [caps["CC"], caps["CE"], holding], a0)
    cb = prewarp(caps["CB"], [caps["CA"], caps["CJ"]], a0)
    return {**caps, "CB": cb, "CD": cd}


def corrected_ce(ce, q_error, sensitivity=-1.0):
    """CE' from the residual relative Q error and the sensitivity of Q to CE.

    Q is close to sqrt(CB CC CD / CA) / CE, so the sensitivity is -1 and
    CE' = CE (1 + q_error).
    """
    return ce * (1 - q_error / sensitivity)


# ---- own prewarp on the GOC netlist -------------------------------------------------

def with_goc(caps, cs=GOC_UNITS * UNIT, ch=GOC_UNITS * UNIT, ch2=HOLD_KI_UNITS * UNIT):
    return {**caps, "Cs1": cs, "Ch1": ch, "Cs2": cs, "Ch2": ch2}


def goc_pole(caps, a1=A0, a2=A0):
    period = biquad.goc(caps, a1, a2).period()
    pole = resonant_pole(period.poles())
    return pole_frequency(pole, biquad.FS), pole_q(pole)


def own_prewarp(caps, a0=A0, fp=FP, q=Q, iterations=20):
    """Scale CB and CD together and set CE so the GOC netlist meets fp and Q.

    Newton steps on (log scale, log CE) against (log fp, log Q), with a
    finite-difference Jacobian.
    """
    cb, cd, ce = caps["CB"], caps["CD"], caps["CE"]
    x = np.zeros(2)
    target = np.log([fp, q])

    def residual(point):
        scale, ce_factor = np.exp(point)
        trial = {**caps, "CB": cb * scale, "CD": cd * scale, "CE": ce * ce_factor}
        return np.log(goc_pole(trial, a0, a0)) - target

    step = 1e-6
    for _ in range(iterations):
        error = residual(x)
        if np.max(np.abs(error)) < 1e-12:
            break
        jacobian = np.column_stack([(residual(x + step * e) - error) / step
                                    for e in np.eye(2)])
        x = x - np.linalg.solve(jacobian, error)
    else:
        raise RuntimeError("own prewarp did not converge")

    scale, ce_factor = np.exp(x)
    return {**caps, "CB": cb * scale, "CD": cd * scale, "CE": ce * ce_factor}


# ---- unit rounding --------------------------------------------------------------------

def ce_fixed_units(caps):
    """Fixed CE units, so that mid code sits on the corrected CE."""
    return int(round(caps["CE"] / UNIT)) - CODE_MID


def unit_counts(caps, code=CODE_MID):
    counts = {name: int(round(caps[name] / UNIT)) for name in ("CA", "CB", "CC", "CD", "CJ")}
    counts["CE"] = ce_fixed_units(caps) + code
    for name in ("Cs1", "Ch1", "Cs2"):
        counts[name] = GOC_UNITS
    counts["Ch2"] = HOLD_KI_UNITS
    return counts


def unit_table(caps, code=CODE_MID):
    rows = []
    for name, units in unit_counts(caps, code).items():
        target = caps[name]
        value = units * UNIT
        rows.append(UnitRow(name, target, units, value, value / target - 1))
    return rows


def rounded_set(caps, code=CODE_MID):
    return {name: units * UNIT for name, units in unit_counts(caps, code).items()}


def trim_table(caps, a0=A0):
    fixed = ce_fixed_units(caps)
    rows = []
    for code in CODES:
        rounded = rounded_set(caps, code)
        result = biquad.figures(biquad.goc(rounded, a0, a0))
        units = fixed + code
        rows.append(TrimRow(code, units, units / (fixed + CODE_MID) - 1,
                            result.fp, result.q, biquad.decibels(result.gain)))
    return rows


# ---- correction from the transistor filter ------------------------------------------

def transistor_correction(caps, measured_units=MEASURED_UNITS, measured_fp=MEASURED_FP,
                          measured_q=MEASURED_Q, a0=A0):
    """Set to build, so that the transistor filter lands where the model does.

    The relative errors of the transistor ring-down against the model of the
    measured unit counts are taken as fixed. CB and CD are scaled together
    for fp, and CA and CC are traded at a fixed product for Q, which keeps CE
    and so the trim span on CE. CJ follows the peak gain.
    """
    if set(measured_units) != set(MEASURED_UNITS):
        raise ValueError(f"measured unit counts must name {sorted(MEASURED_UNITS)}")
    if not (measured_fp > 0 and measured_q > 0):
        raise ValueError(f"measured fp {measured_fp} and Q {measured_q} must be positive")
    measured = {**rounded_set(caps), **{name: units * UNIT for name, units in measured_units.items()}}
    model = biquad.figures(biquad.goc(measured, a0, a0))
    target = np.log([model.fp * FP / measured_fp, model.q * Q / measured_q])

    def trial(point):
        scale, trade = np.exp(point)
        return {**caps, "CB": caps["CB"] * scale, "CD": caps["CD"] * scale,
                "CA": caps["CA"] * trade, "CC": caps["CC"] / trade}

    def residual(point):
        return np.log(goc_pole(trial(point), a0, a0)) - target

    x, step = np.zeros(2), 1e-6
    for _ in range(20):
        error = residual(x)
        if np.max(np.abs(error)) < 1e-12:
            break
        jacobian = np.column_stack([(residual(x + step * e) - error) / step for e in np.eye(2)])
        x = x - np.linalg.solve(jacobian, error)
    else:
        raise RuntimeError("transistor correction did not converge")

    corrected = trial(x)
    gain = biquad.figures(biquad.goc(corrected, a0, a0)).gain
    original = biquad.figures(biquad.goc(caps, a0, a0)).gain
    corrected["CJ"] = caps["CJ"] * original / gain
    return corrected


def built():
    """The set that the unit arrays are typed from."""
    first = transistor_correction(design()[1])
    return transistor_correction(first, SETTLED_UNITS, SETTLED_FP, SETTLED_Q)


# ---- design flow ---------------------------------------------------------------------

def design(a0=A0):
    """Ideal set, own prewarp, and the rounded set at mid code."""
    ideal = ideal_set()
    prewarped = own_prewarp(with_goc(ideal), a0)
    return ideal, prewarped, rounded_set(prewarped)


def main():
    ideal, prewarped, rounded = design()
    names = ("CA", "CB", "CC", "CD", "CE", "CJ", "Cs1", "Ch1", "Cs2", "Ch2")

    print("Capacitor set (pF)")
    print(f"  {'name':5s} {'ideal':>9s} {'prewarp':>9s} {'units':>6s} {'rounded':>9s} {'error %':>8s}")
    for row in unit_table(prewarped):
        start = ideal.get(row.name, float("nan"))
        print(f"  {row.name:5s} {start:9.4f} {row.target:9.4f} {row.units:6d} "
              f"{row.value:9.4f} {100 * row.error:8.3f}")
    print(f"  unit {1e3 * UNIT:.4f} fF")

    print("\nPublished prewarp of the Q = 16 set at A0 = 100 (pF)")
    known = published_prewarp(biquad.STANDARD_Q16)
    print(f"  CB' {known['CB']:.5f}   CD' {known['CD']:.5f}   "
          f"CE' {corrected_ce(biquad.STANDARD_Q16['CE'], 6.3116e-3):.5f}")

    print("\nRounded set at code 16 on the GOC netlist")
    print(f"  {'A':>5s} {'fp kHz':>10s} {'fp err %':>9s} {'Q':>8s} {'Q err %':>8s} {'gain dB':>8s}")
    for gain in (math.inf, 92.0, 100.0, 108.0):
        result = biquad.figures(biquad.goc(rounded, gain, gain))
        print(f"  {gain:5.0f} {result.fp / 1e3:10.3f} {100 * (result.fp / FP - 1):9.3f} "
              f"{result.q:8.4f} {100 * (result.q / Q - 1):8.3f} {biquad.decibels(result.gain):8.3f}")

    print("\nCE trim at A0 = 100")
    print(f"  {'code':>4s} {'CE units':>8s} {'CE %':>7s} {'fp kHz':>10s} {'Q':>8s} {'gain dB':>8s}")
    for row in trim_table(prewarped):
        print(f"  {row.code:4d} {row.units:8d} {100 * row.ce_change:7.1f} {row.fp / 1e3:10.3f} "
              f"{row.q:8.4f} {row.gain_db:8.3f}")

    print("\nIntegrator errors at 500 kHz, output read where the next stage samples it")
    print(f"  {'integrator':10s} {'A':>5s} {'m':>11s} {'theta rad':>11s}")
    for label, build, net, phase in (("Nagaraj", biquad.nagaraj_alone, "v1", 1),
                                     ("Ki", biquad.ki_alone, "v2", 1)):
        for gain in (92.0, 100.0, 108.0):
            m, theta = biquad.integrator_error(build, rounded, gain, net, phase)
            print(f"  {label:10s} {gain:5.0f} {m:11.3e} {theta:11.3e}")


if __name__ == "__main__":
    main()
